* ============================================================================
* rnvm.spice : memristor wrapper around the compiled bench model
* ============================================================================
* p at the cell, n at the bitline. Current from n to p SETs toward ron.
* The state x is v(s) inside the instance, R = ron x + roff (1 - x).

.model rnvm_model rnvm_va ron=10e3 roff=100e3

.subckt rnvm p n r0=10e3
n1 p n s rnvm_model r0={r0}
.ends rnvm
