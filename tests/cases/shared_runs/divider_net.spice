* divider, 1 V over two 1 kOhm resistors
V1 top 0 1
R1 top mid 1k
R2 mid 0 1k
