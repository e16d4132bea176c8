# tests/faults

Deliberate test bugs, each a patch that a fault check applies to a copy of the project. None is written yet; `signoff/pending` lists the faults of the specification under `fault_circuit_model`, `fault_circuit`, `fault_logic` and `fault_layout`.
