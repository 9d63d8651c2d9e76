* ============================================================================
* test_mode_measure.spice  Production test counts against the DIVOUT edges
* ============================================================================
* Goes inside the including deck's .control block after a transient with
* v(refclk), v(divout), v(test), v(test_sck), v(test_done), v(test_sdo),
* v(vload) and v(xdut.i_fth0), once test_window_cycles is set. The pins
* must hold a fine code above 0, so that the first fine line falls at
* (0,0), rises at (0,63), falls at (15,0) and rises at (15,63).
* Each window opens on the ninth REFCLK rising edge from its code change
* (8 cycles of settling) and closes test_window_cycles edges later. The
* DIVOUT rising edges inside it are counted here and compared with the
* count read on TEST_SDO, sampled at the rising edges of TEST_SCK.

let test_half = 0.5*v(vload)[0]
let test_low = 0.2*v(vload)[0]
let test_high = 0.8*v(vload)[0]
let test_ok = 1
if test_half lt 0.4
  let test_ok = 0
end

* test start and the REFCLK period
let t_test = -1
let ref_period = -1
if test_ok eq 1
  meas tran t_test when v(test)=$&test_half rise=1
  meas tran ref_period trig v(refclk) val=$&test_half rise=1 targ v(refclk) val=$&test_half rise=2
end
if t_test le 0 or ref_period le 0
  let test_ok = 0
end

* ---------------------------------------------------------------- windows
* the code moves just after a REFCLK rising edge, which counts as the first
let open_edge = 9
let close_edge = 9 + test_window_cycles
let edge_counts = vector(4)*0 - 1
let t_code = -1
let code = 0
while code lt 4 and test_ok eq 1
  let step = floor(code/2) + 1
  let t_code = -1
  if code eq 0 or code eq 2
    meas tran t_code when v(xdut.i_fth0)=$&test_half fall=$&step td=$&t_test
  else
    meas tran t_code when v(xdut.i_fth0)=$&test_half rise=$&step td=$&t_test
  end
  if t_code le t_test
    let test_ok = 0
    break
  end

  let t_from = t_code - 0.5*ref_period
  let t_open = -1
  let t_close = -1
  meas tran t_open when v(refclk)=$&test_half rise=$&open_edge td=$&t_from
  meas tran t_close when v(refclk)=$&test_half rise=$&close_edge td=$&t_from
  if t_open le t_code or t_close le t_open
    let test_ok = 0
    break
  end

  * DIVOUT must run past the window, so every search ends on an edge
  let edges = 0
  let t_edge = 0
  while t_edge le t_close and edges lt 4096
    let next_edge = edges + 1
    let t_edge = -1
    meas tran t_edge when v(divout)=$&test_half rise=$&next_edge td=$&t_open
    if t_edge le t_open
      let test_ok = 0
      break
    end
    if t_edge le t_close
      let edges = edges + 1
    end
  end
  let edge_counts[code] = edges
  let code = code + 1
end

* ---------------------------------------------------------------- serial counts
* TEST_SCK must not start before TEST_DONE, or a falling edge before the
* first sample would move the bit index, so every sample must follow it
let t_done = -1
if test_ok eq 1
  meas tran t_done when v(test_done)=$&test_half rise=1
end
if t_done le t_code
  let test_ok = 0
end

let read_counts = vector(4)*0
let bit = 1
while bit le 48 and test_ok eq 1
  let t_sample = -1
  let level = -1
  meas tran t_sample when v(test_sck)=$&test_half rise=$&bit
  if t_sample le t_done
    let test_ok = 0
    break
  end
  meas tran level find v(test_sdo) at=$&t_sample
  let done_level = -1
  meas tran done_level find v(test_done) at=$&t_sample
  if done_level lt test_high
    let test_ok = 0
    break
  end
  let word = floor((bit - 1)/12)
  if level gt test_high
    let read_counts[word] = 2*read_counts[word] + 1
  else
    if level lt test_low
      let read_counts[word] = 2*read_counts[word]
    else
      echo "test_mode: TEST_SDO at $&level V at bit $&bit, between the logic levels"
      let test_ok = 0
    end
  end
  let bit = bit + 1
end

* ---------------------------------------------------------------- figures
if test_ok eq 1
  let count_errors = abs(read_counts - edge_counts)
  let count_error_max = vecmax(count_errors)
  let count_0_0 = read_counts[0]
  let count_0_63 = read_counts[1]
  let count_15_0 = read_counts[2]
  let count_15_63 = read_counts[3]
  let edges_0_0 = edge_counts[0]
  let edges_0_63 = edge_counts[1]
  let edges_15_0 = edge_counts[2]
  let edges_15_63 = edge_counts[3]
  echo "count_0_0 = $&count_0_0"
  echo "count_0_63 = $&count_0_63"
  echo "count_15_0 = $&count_15_0"
  echo "count_15_63 = $&count_15_63"
  echo "edges_0_0 = $&edges_0_0"
  echo "edges_0_63 = $&edges_0_63"
  echo "edges_15_0 = $&edges_15_0"
  echo "edges_15_63 = $&edges_15_63"
  echo "count_error_max = $&count_error_max"
else
  echo "test_mode: no complete test to compare, counts void"
end
