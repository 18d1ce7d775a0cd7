* a transistor whose model is not defined
V1 top 0 1
M1 top top 0 0 nomodel w=1u l=1u
.control
op
.endc
.end
