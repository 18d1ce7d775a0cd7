* divider, 1 V over 1 kOhm and 3 kOhm
V1 top 0 1
R1 top mid 1k
R2 mid 0 3k
