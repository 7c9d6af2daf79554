* Power-up from 0 V at the tuned supplies $vc and $vq in both orders: ringing, common-mode shift and held
* differential output

.control
* supplies ramp from 0 V in 100 ns; the second starts 50 ns after the first
set ringing = 0
set shift = 0
set latch = 0
foreach order 0 1
  if $order = 0
    alter @vc[pwl] = [ 0 0 100n $vc ]
    alter @vq[pwl] = [ 0 0 50n 0 150n $vq ]
  else
    alter @vq[pwl] = [ 0 0 100n $vq ]
    alter @vc[pwl] = [ 0 0 50n 0 150n $vc ]
  end
  tran 0.2n 1u
  let d1 = v(out1p) - v(out1n)
  let d2 = v(out2p) - v(out2n)
  let c1 = (v(out1p) + v(out1n)) / 2
  let c2 = (v(out2p) + v(out2n)) / 2
  meas tran ring1 pp d1 from=800n to=1u
  meas tran ring2 pp d2 from=800n to=1u
  meas tran end1 find c1 at=1u
  meas tran end2 find c2 at=1u
  meas tran held1 find d1 at=1u
  meas tran held2 find d2 at=1u
  let worst = max(max(ring1, ring2) * 1e3, $ringing)
  set ringing = $&worst
  let worst = max(max(abs(end1 - $cm1_dc), abs(end2 - $cm2_dc)) * 1e3, $shift)
  set shift = $&worst
  let worst = max(max(abs(held1), abs(held2)) * 1e3, $latch)
  set latch = $&worst
  destroy all
end
echo "ringing_mv = $ringing"
echo "cm_shift_mv = $shift"
echo "latch_mv = $latch"
echo "vddc = $vc"
echo "vddq = $vq"
echo "q = $q_now"
.endc
