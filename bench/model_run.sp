HAUDO model, the outer codes and the mid code in one run of the macro
* ============================================================================
* model_run.sp  Whole macro stepped through the model's fitting codes
* ============================================================================
* bench/model.tcl fills in the file names, the pin waveforms of the codes
* and the windows. Each code is measured over CYCLES carrier cycles from the
* first rising zero crossing of RFOUT after its window opens. A window that
* runs into the next code change or whose amplitude still moves voids
* that code's figures, and the bench then fails.
.include MODELS
.include CELLS
.include TOP
.include ROOT/bench/pins.spice
.include ROOT/bench/start_kick.spice

* ---------------------------------------------------------------- code pins
CODE_PINS

.control
set num_threads=1
* echo gives six digits, print gives numdgt
set numdgt=10
save v(rfout) v(en) v(vload) v(xdut.xrf.vdp) v(xdut.xrf.vdn)
tran 5p TSTOP 0 5p
let vdiff = v(xdut.xrf.vdp) - v(xdut.xrf.vdn)
let half = 0.5*v(vload)[0]

* ---------------------------------------------------------------- windows
compose window_open values WINDOW_OPEN
compose window_close values WINDOW_CLOSE
let window = 0
foreach code CODE_LABELS
  let td = window_open[window]
  let tstart = -1
  let tper = -1
  meas tran tstart when v(rfout)=0 td=$&td rise=1
  if tstart gt 0
    meas tran tper trig v(rfout) val=0 td=$&td rise=1 targ v(rfout) val=0 td=$&td rise=CYCLES_PLUS_ONE
  end

  let settled = 0
  if tper gt 0
    let settle_from = tstart
    let settle_to = tstart + tper
    .include ROOT/bench/settled_measure.spice
    let drift_pct = 100*settle_drift
    echo "amplitude_drift_{$code}_pct = $&drift_pct"
  end

  if settled eq 1 and tstart + tper lt window_close[window]
    let tstop = tstart + tper
    let f_code = CYCLES/tper/1e9

    * drain swing, half the differential peak to peak over two
    meas tran vd_max max vdiff from=$&tstart to=$&tstop
    meas tran vd_min min vdiff from=$&tstart to=$&tstop
    let vd_amp = (vd_max - vd_min)/4

    * RFOUT fundamental over whole periods
    let w1 = 2*pi*CYCLES/tper
    let rf_cos = v(rfout)*cos(w1*time)
    let rf_sin = v(rfout)*sin(w1*time)
    meas tran rf_cos_int integ rf_cos from=$&tstart to=$&tstop
    meas tran rf_sin_int integ rf_sin from=$&tstart to=$&tstop
    let rfout_amp = 2*sqrt(rf_cos_int^2 + rf_sin_int^2)/tper
    let pout = 10*log10(rfout_amp^2/(2*50)*1e3)
    meas tran rf_peak max v(rfout) from=$&tstart to=$&tstop

    let f_{$code}_ghz = f_code
    print f_{$code}_ghz
    echo "vd_amp_{$code}_v = $&vd_amp"
    echo "rfout_amp_{$code}_v = $&rfout_amp"
    echo "pout_{$code}_dbm = $&pout"

    * start-up from EN to 90% of the first code's settled peak
    if window eq 0
      let t90 = -1
      let en_time = -1
      let peak90 = 0.9*rf_peak
      meas tran en_time when v(en)=$&half rise=1
      meas tran t90 when v(rfout)=$&peak90 rise=1
      if t90 gt 0 and en_time gt 0
        let t_start_ns = (t90 - en_time)*1e9
        echo "t_start_ns = $&t_start_ns"
      end
    end
  else
    echo "model: code $code void, the window was not settled or ran late"
  end
  let window = window + 1
end
.endc
.end
