HAUDO trim measurement on a replica current table
* ============================================================================
* trim_table.sp  Replica currents with known range and reversals
* ============================================================================
* The test puts eight currents (A), or a garbled list, in place of TABLE.
V1 a 0 1
R1 a 0 1k

.control
set num_threads=1
op
compose trim_current values TABLE
.include MEASURE
.endc
.end
