* GMC biquad power-up bench: ringing and common-mode shift after both supply orders
.include $ROOT/build/netlist/testbench.spice
.include $ROOT/benches/tuning.inc
.include $ROOT/benches/powerup.inc

.control
echo "vddc_code = $code_c"
echo "vddq_code = $code_q"
.endc
.end
