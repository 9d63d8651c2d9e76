* ============================================================================
* stress_measure.spice  Largest terminal voltage of listed MOSFETs
* ============================================================================
* The including deck runs the transient first, names the device groups in
* stress_groups and lists each device in stress_devices as four words: the
* group's number (from 1), gate, drain and source node. The word ground
* stands for node 0. A device with a missing node voids the whole measure,
* so nothing is printed and the row fails.
.control

* ---------------------------------------------------------------- per device
let ground = 0*time
let stress_count = $#stress_devices / 4
let group_count = $#stress_groups
let group_max = vector(group_count + 1)*0 - 1
let stress_valid = 1
let stress_worst = -1
let stress_index = 0
while stress_index lt stress_count
  let word = 4*stress_index + 1
  let group = $stress_devices[$&word]
  let word = word + 1
  set gate = $stress_devices[$&word]
  let word = word + 1
  set drain = $stress_devices[$&word]
  let word = word + 1
  set source = $stress_devices[$&word]

  * A failed let keeps the old value, so each terminal is set to a scalar
  * first and must come back as a waveform.
  let t_gate = -1e9
  let t_drain = -1e9
  let t_source = -1e9
  let t_gate = v($gate)
  let t_drain = v($drain)
  let t_source = v($source)
  if length(t_gate) lt 2
    let stress_valid = 0
  end
  if length(t_drain) lt 2
    let stress_valid = 0
  end
  if length(t_source) lt 2
    let stress_valid = 0
  end
  if group lt 1
    let stress_valid = 0
  end
  if group gt group_count
    let stress_valid = 0
  end

  if stress_valid eq 1
    let v_gs = vecmax(abs(t_gate - t_source))
    let v_gd = vecmax(abs(t_gate - t_drain))
    let v_ds = vecmax(abs(t_drain - t_source))
    let v_dev = max(max(v_gs, v_gd), v_ds)
    if v_dev gt stress_worst
      let stress_worst = v_dev
      set worst_device = "$gate $drain $source"
    end
    if v_dev gt group_max[group]
      let group_max[group] = v_dev
    end
  else
    echo "stress: no voltage for device $gate $drain $source"
  end
  let stress_index = stress_index + 1
end

* ---------------------------------------------------------------- figures
if stress_count lt 1
  let stress_valid = 0
end
if stress_valid eq 1
  let group = 1
  foreach name $stress_groups
    let value = group_max[group]
    if value ge 0
      echo "vmax_$name = $&value"
    end
    let group = group + 1
  end
  echo "worst device (gate drain source): $worst_device"
  echo "v_dev_max = $&stress_worst"
end
.endc
