# expect bit_errors == 64
s/^ven en_source 0 pwl.*$/ven en_source 0 0/
