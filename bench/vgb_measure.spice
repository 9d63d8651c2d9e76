* ============================================================================
* vgb_measure.spice  Gate bias settling time from EN
* ============================================================================
* Goes inside the including deck's .control block after a transient with
* v(en) and v(vgb), once vgb_until (s) is set to the end of the hold after
* EN rises and the variable vgb_label to the figure's name. VGB has settled
* when it stays within 1% of its final value, the mean of the last 40 ns.
* That mean must agree within 1 mV with the 40 ns before it, and VGB must
* stay in the band through both, or nothing is printed.

* final value and the 40 ns before it
let vgb_from = vgb_until - 80n
let vgb_final = -1
let vgb_before = -1
let vgb_mid = vgb_until - 40n
meas tran vgb_final avg v(vgb) from=$&vgb_mid to=$&vgb_until
meas tran vgb_before avg v(vgb) from=$&vgb_from to=$&vgb_mid

* EN must start low and rise once past half the supply
let vgb_en_half = 0.5*vecmax(v(en))
let vgb_en_time = -1
if vgb_en_half gt 0.4 and v(en)[0] lt vgb_en_half
  meas tran vgb_en_time when v(en)=$&vgb_en_half rise=1
end

* last exit from the 1% band before the final windows
let vgb_error = abs(v(vgb) - vgb_final)/abs(vgb_final)
let vgb_in = -1
let vgb_tail = 1
if vgb_en_time gt 0 and vgb_final gt 0.1
  meas tran vgb_in when vgb_error=0.01 cross=last from=$&vgb_en_time to=$&vgb_from
  meas tran vgb_tail max vgb_error from=$&vgb_from to=$&vgb_until
end

if vgb_in gt vgb_en_time and vgb_tail lt 0.01 and abs(vgb_final - vgb_before) lt 1m
  let t_vgb_ns = (vgb_in - vgb_en_time)*1e9
  echo "$vgb_label = $&t_vgb_ns"
end
