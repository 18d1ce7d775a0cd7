* divider read through an include
.include $SHARED_CASES/divider_net.spice
.control
op
print v(mid)
wrdata divider.txt v(mid)
.endc
.end
