* ============================================================================
* fine_measure.spice  Differential capacitance from one AC point
* ============================================================================
* Included in .control after an AC run at one frequency, with 0.5 V on each
* drain in antiphase through Vdp and Vdn. The current into vdp over j omega
* is then the vdp-to-vdn capacitance in full plus half of vdp's capacitance
* to ground. The figure named by $fine_figure is printed only when the drive
* is that and the current is capacitive (Q over 1); fine_ok says which.
let fine_vd = v(vdp) - v(vdn)
let fine_vc = v(vdp) + v(vdn)
let fine_i = -i(vdp)
let fine_c = imag(fine_i)/(2*pi*real(frequency))*1e15
let fine_ok = 1
if abs(real(fine_vd) - 1) gt 0.01 or abs(imag(fine_vd)) gt 0.01 or abs(fine_vc) gt 0.01
  let fine_ok = 0
  echo "fine_measure: the drains are not driven 0.5 V each in antiphase"
end
if fine_c le 0 or abs(real(fine_i)) ge imag(fine_i)
  let fine_ok = 0
  echo "fine_measure: the current into vdp is not capacitive"
end
if fine_ok eq 1
  echo "$fine_figure = $&fine_c"
end
