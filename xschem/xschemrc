# fosse-thermo: the kit's xschem set-up
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
