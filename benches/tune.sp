* GMC biquad tuning bench: tuned centre frequency, Q, power and gain on the knob grid
.include $ROOT/build/netlist/testbench.spice
.include $ROOT/benches/tuning.inc

.control
let error = abs($fc_now - $target_fc) / $target_fc * 100
echo "fc_error_pct = $&error"
echo "q = $q_now"
echo "power_mw = $power_now"
echo "gain_db = $gain_now"
echo "vddc = $vc"
echo "vddq = $vq"
echo "vddc_code = $code_c"
echo "vddq_code = $code_q"
echo "held_mv = $held_now"
.endc
.end
