* GMC biquad tuning bench: tuned centre frequency, Q, power and gain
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
.endc
.end
