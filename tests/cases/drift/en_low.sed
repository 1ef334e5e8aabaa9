# expect no temp_pct supply_pct
# EN rises at 1 s, long after every record ends.
s/^\.param ten=10n$/.param ten=1/
