* Steady operating point of the small-signal benches: the deck sets supply_nodes and reads op_steady
.control
* The operating point must be a steady state: a transient started from it may not move
* any node of the supply by more than 0.1 mV in 20 us.
save $supply_nodes
tran 10n 20u
let drift = 0
let checked = 0
set drift_node = none
foreach node $supply_nodes
  let d = vecmax(abs(v($node) - v($node)[0]))
  let checked = checked + 1
  if d gt drift
    let drift = d
    set drift_node = $node
  end
end
* an empty node list would pass for a steady state
if checked lt 400
  let drift = 1
end
let drift_mv = drift*1e3
echo "op_drift_mv = $&drift_mv"
echo "largest drift at $drift_node of $&checked nodes"
set op_steady = 0
if drift lt 1e-4
  set op_steady = 1
end
.endc
