* GMC biquad testbench with per-die tuning: VDDC for the centre frequency, then VDDQ for Q, twice

Vc vddc 0 1.0
Vblk vddc vddc_dut 0
Vq vddq 0 1.0
Xrep vcm vddc replica
Vinp inp vcm dc 0 ac 0.5 pwl(0 0 300n 0 301n 10m 306n 10m 307n 0)
Vinn inn vcm dc 0 ac 0.5 180 pwl(0 0 300n 0 301n -10m 306n -10m 307n 0)
Xdut inp inn out1p out1n out2p out2n vddc_dut vddq 0 gmc_biquad

* corner values, read back from an operating point
Vpmin pmin 0 {vknob_min}
Vpmax pmax 0 {vdd}
Vpfc pfc 0 {fc_target / 1e6}
Vpq pq 0 {q_target}

.control
op
let value = v(pmin)
set vmin = $&value
let value = v(pmax)
set vmax = $&value
let value = v(pfc) * 1e6
set target_fc = $&value
let value = v(pq)
set target_q = $&value

* passes 0 and 2 bisect VDDC on fc (pass 0 with VDDQ = VDDC), 1 and 3 bisect VDDQ on 1/Q, 4 measures
set steps = 16
set pass = 0
set step = 0
set vc = 1.06
set vq = 1.06
set lo = $vmin
set hi = $vmax
while $pass < 5
  if $pass < 4
    let mid = ($lo + $hi) / 2
    set mid = $&mid
    if $pass = 0
      set vc = $mid
      set vq = $mid
    end
    if $pass = 2
      set vc = $mid
    end
    if $pass = 1
      set vq = $mid
    end
    if $pass = 3
      set vq = $mid
    end
  end
  alter vc dc = $vc
  alter vq dc = $vq
  ac dec 400 100k 5g
  let h = v(out1p) - v(out1n)
  let hdb = db(h)
  meas ac gpk max hdb
  let top = hdb ge (gpk - 0.001)
  let fpk = mean(real(frequency) * top) / mean(top)

  * a heavily damped or unstable response may have no -3 dB band in the sweep: flo and fhi may fail
  let flo = 0
  let fhi = 0
  let edge = gpk - 3.0103
  meas ac flo when hdb=edge rise=1
  meas ac fhi when hdb=edge fall=1
  let banded = (flo gt 0) and (fhi gt flo)
  if banded
    let fcm = sqrt(flo * fhi)
  else
    let fcm = fpk
  end

  * Q takes the sign of the unwrapped phase slope at the centre (section 3.2): rising phase is unstable
  let ph = cph(h)
  * a peak at an end of the sweep (real poles, no resonance) keeps both phase points inside it
  let f1 = min(max(fcm * 0.995, 1.01e5), 4.9e9)
  let f2 = f1 * 1.01
  meas ac p1 find ph at=$&f1
  meas ac p2 find ph at=$&f2
  if banded
    let qm = fcm / (fhi - flo)
    if p2 > p1
      let qm = -qm
    end
  else
    * without a band, Q comes from the phase slope alone
    let qm = -fcm * (p2 - p1) / (f2 - f1) / 2
  end
  if abs(qm) lt 1e-6
    let qm = 1e-6
  end
  let iq = 1 / qm - 1 / $target_q
  set fc_now = $&fcm
  set q_now = $&qm
  set gain_now = $&gpk

  if $pass < 4
    if $pass = 0
      if fcm < $target_fc
        set lo = $mid
      else
        set hi = $mid
      end
    end
    if $pass = 2
      if fcm < $target_fc
        set lo = $mid
      else
        set hi = $mid
      end
    end
    if $pass = 1
      if iq > 0
        set lo = $mid
      else
        set hi = $mid
      end
    end
    if $pass = 3
      if iq > 0
        set lo = $mid
      else
        set hi = $mid
      end
    end
    let next = $step + 1
    set step = $&next
    if $step = $steps
      set step = 0
      let next = $pass + 1
      set pass = $&next
      set lo = $vmin
      set hi = $vmax
    end
  else
    set pass = 5
  end
  destroy all
end

* operating point at the tuned supplies
op
let power = (v(vddc) * i(Vblk) - v(vddq) * i(Vq)) * 1e3
set power_now = $&power
let cm = (v(out1p) + v(out1n)) / 2
set cm1_dc = $&cm
let cm = (v(out2p) + v(out2n)) / 2
set cm2_dc = $&cm
destroy all
.endc
