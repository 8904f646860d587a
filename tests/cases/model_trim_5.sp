TRIM ties, code 5, bits in reverse order
rtrim0 trim0 vdd 10k
rtrim1 trim1 0   10k
rtrim2 trim2 vdd 10k
.end
