* the analog front end already enabled, trim words at mid codes
.include $ROOT/benches/include/afe_pins.spice
.include $ROOT/benches/include/afe_front.spice
