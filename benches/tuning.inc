* GMC biquad testbench with per-die tuning on the knob grid: VDDC code for the centre frequency, then VDDQ code for Q, twice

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
Vpstep pstep 0 {knob_step * 1e3}
Vpfc pfc 0 {fc_target / 1e6}
Vpq pq 0 {q_target}

.control
op
let value = v(pmin)
set vmin = $&value
let value = v(pmax)
set vmax = $&value
let value = v(pstep) / 1e3
set kstep = $&value
let value = v(pfc) * 1e6
set target_fc = $&value
let value = v(pq)
set target_q = $&value
let value = floor((v(pmax) - v(pmin)) / (v(pstep) / 1e3) + 1e-6)
set codes = $&value

* passes 0 and 2 search the VDDC code on fc (pass 0 with VDDQ on the same code), 1 and 3 the VDDQ code on Q,
* pass 4 measures at the chosen codes. Each pass bisects the codes, then takes the nearer of the two codes
* around the target; where the target lies outside the window, the code at that edge.
set pass = 0
set code_c = 0
set code_q = 0
set lo = 0
set hi = $codes
set known_lo = 0
set known_hi = 0
set below_lo = 1
set below_hi = 0
set dist_lo = 0
set dist_hi = 0
while $pass < 5
  set role = 4
  if $pass < 4
    let span = $hi - $lo
    if span > 1
      let probe = floor(($lo + $hi) / 2)
      set probe = $&probe
      set role = 0
    else
      if $known_lo = 0
        set probe = $lo
        set role = 1
      else
        if $known_hi = 0
          set probe = $hi
          set role = 2
        else
          set role = 3
        end
      end
    end
  end

  * pick the code of this pass and start the next
  if $role = 3
    set best = $hi
    if $below_lo = 0
      set best = $lo
    else
      if $below_hi = 1
        set best = $hi
      else
        if $dist_lo <= $dist_hi
          set best = $lo
        end
      end
    end
    if $pass = 0
      set code_c = $best
      set code_q = $best
    end
    if $pass = 2
      set code_c = $best
    end
    if $pass = 1
      set code_q = $best
    end
    if $pass = 3
      set code_q = $best
    end
    let next = $pass + 1
    set pass = $&next
    set lo = 0
    set hi = $codes
    set known_lo = 0
    set known_hi = 0
    set below_lo = 1
    set below_hi = 0
  else
    set try_c = $code_c
    set try_q = $code_q
    if $role < 3
      if $pass = 0
        set try_c = $probe
        set try_q = $probe
      end
      if $pass = 2
        set try_c = $probe
      end
      if $pass = 1
        set try_q = $probe
      end
      if $pass = 3
        set try_q = $probe
      end
    end
    let volts = $vmin + $try_c * $kstep
    set vc = $&volts
    let volts = $vmin + $try_q * $kstep
    set vq = $&volts
    alter vc dc = $vc
    alter vq dc = $vq

    * a node held far from balance at DC has latched, which the AC around it does not show
    op
    let held = max(abs(v(out1p) - v(out1n)), abs(v(out2p) - v(out2n))) * 1e3
    set held_now = $&held
    * the sign at 100 kHz alone, then the band around the target: the RC netlist costs about 4 ms a point
    ac lin 1 100k 100k
    let dc_real = real(v(out1p) - v(out1n))
    set dc_now = $&dc_real
    ac dec 400 30meg 300meg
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
    let f1 = min(max(fcm * 0.995, 3.01e7), 2.95e8)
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
    * a latched block is no filter: its Q counts as negative, so the search lowers VDDQ and q_tuned fails.
    * So does a response that no longer inverts at the bottom of the sweep, which has a real right-half-plane
    * pole (the characteristic polynomial's constant term is negative) and latches at power-up.
    if $held_now gt 100
      let qm = -abs(qm)
    end
    if $dc_now gt 0
      let qm = -abs(qm)
    end
    set fc_now = $&fcm
    set q_now = $&qm
    set gain_now = $&gpk

    * fc below its target, or 1/Q above its target (too damped), lies below the root
    if $pass < 4
      let iq = 1 / qm - 1 / $target_q
      let below = iq gt 0
      let dist = abs(qm - $target_q)
      if $pass = 0
        let below = fcm lt $target_fc
        let dist = abs(fcm - $target_fc)
      end
      if $pass = 2
        let below = fcm lt $target_fc
        let dist = abs(fcm - $target_fc)
      end
      if $role = 0
        if below
          set lo = $probe
          set known_lo = 1
          set below_lo = 1
          set dist_lo = $&dist
        else
          set hi = $probe
          set known_hi = 1
          set below_hi = 0
          set dist_hi = $&dist
        end
      end
      if $role = 1
        set known_lo = 1
        set below_lo = $&below
        set dist_lo = $&dist
      end
      if $role = 2
        set known_hi = 1
        set below_hi = $&below
        set dist_hi = $&dist
      end
    else
      set pass = 5
    end
    destroy all
  end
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
