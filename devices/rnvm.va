// ============================================================================
// rnvm.va : charge-driven memristor, bench model only
// ============================================================================
`include "disciplines.vams"

module rnvm_va(p, n, s);
  inout p, n, s;
  electrical p, n, s;

  // resistance window
  parameter real ron    = 10e3    from (0:inf);
  parameter real roff   = 100e3   from (0:inf);
  (* type="instance" *) parameter real r0 = 10e3 from [ron:roff];

  // switching charges, fitted by devices/fit_rnvm.py: with 1.2 V across the
  // device, SET from roff reaches 11 kOhm in 19 ns, RESET from ron 90 kOhm in 8 ns
  parameter real qset   = 2.596e-13 from (0:inf);
  parameter real qreset = 1.137e-13 from (0:inf);

  // state node scale: V(s) is x, held on cstate so its currents stay near
  // the circuit's own and the solver's absolute tolerances mean something
  parameter real cstate = 1e-12     from (0:inf);

  // width of the direction step: 10 pA moves the state by under 1e-4 of its
  // range in a microsecond (10 pA / qreset), so the blend changes no figure;
  // the slope it adds to the rate is bounded whatever the width
  parameter real iband  = 1e-11     from (0:inf);

  real x, r, iset, toset, window, rate, running, x0;

  analog begin
    // state and resistance. The window below keeps x within [0, 1]; a clamp
    // here would put every device, started at a bound, on its kink, where
    // Newton fails as the supply rises. The floor at half of ron only guards
    // against a wild Newton iterate.
    x0 = (roff - r0) / (roff - ron);
    x  = V(s);
    r  = max(ron * x + roff * (1.0 - x), 0.5 * ron);
    I(p, n) <+ V(p, n) / r;

    // Biolek window: the bound the state runs toward closes, the other stays
    // open, so a device at either bound can always leave it. The choice of
    // direction is a smooth step in the current (width iband), so that the
    // rate has a continuous slope where a floating node's current crosses
    // zero; above a few iband it is the plain step
    iset   = V(n, p) / r;
    toset  = 0.5 * (1.0 + tanh(iset / iband));
    window = toset * (1.0 - x * x) / qset
           + (1.0 - toset) * (1.0 - (x - 1.0) * (x - 1.0)) / qreset;
    rate   = iset * window;

    // dx/dt = rate in a transient. The operating point pins x to r0, since a
    // static current would otherwise drive the state to a bound.
    running = ($abstime > 0) ? 1.0 : 0.0;
    I(s) <+ ddt(cstate * V(s));
    I(s) <+ -running * cstate * rate;
    I(s) <+ (1.0 - running) * 1e-3 * (V(s) - x0);
  end
endmodule
