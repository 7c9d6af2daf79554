* gmc_biquad AC response at fixed supplies
.param vddc_set=1.2 vddq_set=1.2

Vc vddc 0 {vddc_set}
Vq vddq 0 {vddq_set}

* input common mode from a self-biased replica of the core inverter
.include $ROOT/build/netlist/testbench.spice
Xrep vcm vddc replica
Vinp inp vcm dc 0 ac 0.5
Vinn inn vcm dc 0 ac 0.5 180

Xdut inp inn out1p out1n out2p out2n vddc vddq 0 gmc_biquad

.control
op
let power_mw = -(i(Vc) * v(vddc) + i(Vq) * v(vddq)) * 1e3
echo "power_mw = $&power_mw"
ac dec 400 1meg 10g
let h = mag(v(out1p) - v(out1n))
let peak = vecmax(h)
let edge = peak / sqrt(2)
meas ac f_low when h=edge rise=1
meas ac f_high when h=edge fall=1
let fc = sqrt(f_low * f_high)
let q = fc / (f_high - f_low)
let fc_mhz = fc / 1e6
let gain_db = db(peak)
echo "fc_mhz = $&fc_mhz"
echo "q = $&q"
echo "gain_db = $&gain_db"
.endc
.end
