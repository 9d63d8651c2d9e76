* merge_corner.sp  Drawn fingers against their merge, one kit corner
.lib PDK/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include FLAT
.include MERGED
.temp TEMP

* near threshold, where a corner shift of the threshold shows most
Vga ga 0 0.75
Vda da 0 0.1
Xa da ga 0 0 fingers
Vgb gb 0 0.75
Vdb db 0 0.1
Xb db gb 0 0 merged

.control
op
let id_fingers = -i(vda)*1e6
let id_merged = -i(vdb)*1e6
echo "id_fingers_ua = $&id_fingers"
echo "id_merged_ua = $&id_merged"
.endc
.end
