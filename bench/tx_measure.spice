* ============================================================================
* tx_measure.spice  Power, efficiency, division and HD2 of a tx run
* ============================================================================
* Reads the current transient plot when the including deck has set
* measure_ok to 1 and meas_start to the start of the window (s). It saves v(rfout), v(divout), v(vpa_s), v(vdd_s),
* i(vpa_src) and i(vdd_src). Nothing is printed for a figure whose
* measurement fails.
.control
if $measure_ok eq 1

* ---------------------------------------------------------------- carrier
let tper = -1
meas tran tper trig v(rfout) val=0 td=$&meas_start rise=1 targ v(rfout) val=0 td=$&meas_start rise=61
let t_first = -1
meas tran t_first when v(rfout)=0 td=$&meas_start rise=1

* ---------------------------------------------------------------- settled amplitude
* nothing is printed while the oscillation is still growing
let settled = 0
if tper > 0
  let period = tper/60
  let t_end = t_first + 60*period
  let settle_from = t_first
  let settle_to = t_end
  .include settled_measure.spice
  if settled eq 0
    echo "tx: amplitude moved by $&settle_drift over the window, run void"
  end
end

if settled eq 1
  let f_ghz = 1/period/1e9
  echo "f_ghz = $&f_ghz"

  * ---------------------------------------------------------------- supply power
  let ipa = 0
  let idd = 0
  meas tran ipa avg i(vpa_src) from=$&t_first to=$&t_end
  meas tran idd avg i(vdd_src) from=$&t_first to=$&t_end
  let vpa_dc = mean(v(vpa_s))
  let vdd_dc = mean(v(vdd_s))
  let p_pa_mw = -ipa*vpa_dc*1e3
  let p_dd_mw = -idd*vdd_dc*1e3
  let p_total_mw = p_pa_mw + p_dd_mw
  if p_pa_mw > 0
    echo "p_total_mw = $&p_total_mw"
  end

  * ---------------------------------------------------------------- division
  let half = 0.5*vdd_dc
  let tdiv = -1
  meas tran tdiv trig v(divout) val=$&half td=$&meas_start rise=1 targ v(divout) val=$&half td=$&meas_start rise=2
  if tdiv > 0
    let div_ratio = tdiv/period
    echo "div_ratio = $&div_ratio"
  end

  * ---------------------------------------------------------------- output power and HD2
  * one-bin DFT at f and 2f over exactly 60 carrier periods; the output
  * power is the fundamental's alone, so harmonics do not count
  * linearize makes a new plot, so the window and the supply power travel
  * as variables
  let w1 = 2*pi/period
  set dft_start = $&t_first
  set dft_stop  = $&t_end
  set dft_w1    = $&w1
  set dft_p_pa  = $&p_pa_mw
  linearize v(rfout)
  let inside = (time ge $dft_start) * (time lt $dft_stop)
  let share = mean(inside)
  let w1 = $dft_w1
  let p_pa_mw = $dft_p_pa
  let a1 = mean(v(rfout)*cos(w1*time)*inside)/share
  let b1 = mean(v(rfout)*sin(w1*time)*inside)/share
  let a2 = mean(v(rfout)*cos(2*w1*time)*inside)/share
  let b2 = mean(v(rfout)*sin(2*w1*time)*inside)/share
  let h1 = sqrt(a1*a1 + b1*b1)
  let h2 = sqrt(a2*a2 + b2*b2)
  if h1 > 0
    * peak amplitude 2*h1 into 50 ohm
    let p_out_mw = 2*h1*h1/50*1e3
    let pout_dbm = 10*log10(p_out_mw)
    echo "pout_dbm = $&pout_dbm"
    if p_pa_mw > 0
      let drain_eff_pct = 100*p_out_mw/p_pa_mw
      echo "drain_eff_pct = $&drain_eff_pct"
    end
    let hd2_dbc = 20*log10(h2/h1 + 1e-12)
    echo "hd2_dbc = $&hd2_dbc"
  end
end
end
.endc
