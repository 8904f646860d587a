TRIM ties, bit 0 to an unknown rail
rtrim2 trim2 0   10k
rtrim1 trim1 vdd 10k
rtrim0 trim0 vss 10k
.end
