* ============================================================================
* trim_measure.spice  Bias trim range and reversals from the replica table
* ============================================================================
* Goes inside the including deck's .control block once trim_current holds
* the replica current (A) at trim codes 0 to 7. A table of any other length,
* or with a current that is not positive (a failed measure reads -1), prints
* nothing.

let trim_valid = 0
if length(trim_current) eq 8
  if vecmin(trim_current) gt 0
    let trim_valid = 1
  end
end

* range against the nominal code 4
if trim_valid eq 1
  let trim_low_ratio = trim_current[0]/trim_current[4]
  let trim_high_ratio = trim_current[7]/trim_current[4]
  echo "trim_low_ratio = $&trim_low_ratio"
  echo "trim_high_ratio = $&trim_high_ratio"
end

* a step that fails to raise the current, flat steps included
if trim_valid eq 1
  let trim_reversals = 0
  let code = 1
  while code lt 8
    if trim_current[code] le trim_current[code - 1]
      let trim_reversals = trim_reversals + 1
    end
    let code = code + 1
  end
  echo "trim_reversals = $&trim_reversals"
end
