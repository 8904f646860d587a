TRIM ties, bit 1 missing
rtrim2 trim2 0   10k
rtrim0 trim0 vdd 10k
.end
