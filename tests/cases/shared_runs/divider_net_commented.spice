* the same divider with other comments
V1 top 0 1
* upper half
R1 top mid 1k
R2 mid 0 1k
