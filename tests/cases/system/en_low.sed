# expect bit_errors == 64
# EN rises at 1 s, long after the record ends.
s/^\.param ten=10n /.param ten=1 /
