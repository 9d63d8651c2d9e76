* ============================================================================
* ring_measure.spice  VPA dip and ring-back after a load step
* ============================================================================
* Goes inside the including deck's .control block after a transient with
* v(vpa), once ring_step and ring_until (s) are set to the load step and
* the end of the record. The ring-back is the highest VPA after the dip,
* above the final value (the mean of the last 10 ns), as a share of the
* dip. A dip under 1 mV, or a final value that still moves by 5% of the
* dip from the 10 ns before, prints nothing.

* levels before the step, at the dip and at the end
let ring_lead = ring_step - 2n
let ring_mid = ring_until - 10n
let ring_prior_from = ring_until - 20n
let ring_before = -1
let ring_low = -1
let ring_low_at = -1
let ring_final = -1
let ring_prior = -1
meas tran ring_before avg v(vpa) from=$&ring_lead to=$&ring_step
meas tran ring_low min v(vpa) from=$&ring_step to=$&ring_until
meas tran ring_low_at min_at v(vpa) from=$&ring_step to=$&ring_until
meas tran ring_final avg v(vpa) from=$&ring_mid to=$&ring_until
meas tran ring_prior avg v(vpa) from=$&ring_prior_from to=$&ring_mid

* ring-back above the final value
let ring_dip = ring_before - ring_low
if ring_dip gt 1m and abs(ring_final - ring_prior) lt 0.05*ring_dip
  let ring_back = -1
  meas tran ring_back max v(vpa) from=$&ring_low_at to=$&ring_until
  let vpa_dip_mv = ring_dip*1e3
  let vpa_ring_pct = 100*(ring_back - ring_final)/ring_dip
  echo "vpa_dip_mv = $&vpa_dip_mv"
  echo "vpa_ring_pct = $&vpa_ring_pct"
end
