* ============================================================================
* settled_measure.spice  Carrier amplitude settled over a window
* ============================================================================
* Goes inside the including deck's .control block, once for each window,
* after settle_from and settle_to (s) are set. It reads v(rfout) of the
* current transient plot and sets settled to 1 or 0, and settle_drift to
* the spread of the amplitude as a share of its largest value.
*
* The span from 5 ns before the window to its end is cut into stretches of
* about 4 ns (ten carrier cycles), and the amplitude of each is half its
* peak-to-peak value. Comparing every stretch, not just the two ends,
* also catches a dip of a few ns inside the window. The carrier must stay
* within 2% and above 0.1 V, so antenna noise alone never passes.

* amplitude of each stretch
let settle_lead = 5n
let settle_span = settle_to - settle_from + settle_lead
let settle_count = floor(settle_span/4n)
let settle_step = settle_span/settle_count
let settle_high = 0
let settle_low = 1e3
let settle_index = 0
while settle_index lt settle_count
  let settle_a = settle_from - settle_lead + settle_index*settle_step
  let settle_b = settle_a + settle_step
  let settle_pp = -1
  meas tran settle_pp pp v(rfout) from=$&settle_a to=$&settle_b
  let settle_amplitude = settle_pp/2
  if settle_amplitude gt settle_high
    let settle_high = settle_amplitude
  end
  if settle_amplitude lt settle_low
    let settle_low = settle_amplitude
  end
  let settle_index = settle_index + 1
end

* spread against the largest, and the floor
let settled = 0
let settle_drift = 1
if settle_count ge 2 and settle_low gt 0.1
  let settle_drift = (settle_high - settle_low)/settle_high
  if settle_drift le 0.02
    let settled = 1
  end
end
