* gmc_biquad power-up transient on the schematic netlist, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../netlist/gmc_biquad.spice
.temp 27
.param vc=1.2 vq=1.2 lag_c=0 lag_q=50n

* supplies ramp from 0 V in 100 ns; the DC values give the operating point
Vc vddc 0 dc {vc} pwl(0 0 {lag_c + 1p} 0 {lag_c + 100n} {vc})
Vq vddq 0 dc {vq} pwl(0 0 {lag_q + 1p} 0 {lag_q + 100n} {vq})

* input common mode from a self-biased replica of the core inverter
XMNR vcm vcm 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPR vcm vcm vddc vddc sg13_lv_pmos w=1u l=0.13u ng=1

* 20 mV differential kick at 300 ns
Vinp inp vcm dc 0 pwl(0 0 300n 0 301n 10m 306n 10m 307n 0)
Vinn inn vcm dc 0 pwl(0 0 300n 0 301n -10m 306n -10m 307n 0)

Xdut inp inn out1p out1n out2p out2n vddc vddq 0 gmc_biquad

.control
set num_threads=1
op
let cm1_op = (v(out1p) + v(out1n)) / 2
let cm2_op = (v(out2p) + v(out2n)) / 2
echo "cm1_op = $&cm1_op"
echo "cm2_op = $&cm2_op"
set cm1_dc = $&cm1_op
set cm2_dc = $&cm2_op
foreach order 0 1
  if $order = 0
    alterparam lag_c = 0
    alterparam lag_q = 50n
  else
    alterparam lag_c = 50n
    alterparam lag_q = 0
  end
  reset
  tran 0.1n 1u
  let d1 = v(out1p) - v(out1n)
  let d2 = v(out2p) - v(out2n)
  meas tran ring1 pp d1 from=800n to=1u
  meas tran ring2 pp d2 from=800n to=1u
  let c1 = (v(out1p) + v(out1n)) / 2
  let c2 = (v(out2p) + v(out2n)) / 2
  meas tran cm1_end find c1 at=1u
  meas tran cm2_end find c2 at=1u
  let ringing_mv = max(ring1, ring2) * 1e3
  let cm_shift_mv = max(abs(cm1_end - $cm1_dc), abs(cm2_end - $cm2_dc)) * 1e3
  echo "order = $order"
  echo "cm1_end = $&cm1_end"
  echo "cm2_end = $&cm2_end"
  echo "ringing_mv = $&ringing_mv"
  echo "cm_shift_mv = $&cm_shift_mv"
end
.endc
.end
