// ----------------------------------------------------------------------
// neuron.va -- behavioural integrate-and-fire neuron
// ----------------------------------------------------------------------

`include "disciplines.vams"

module neuron(VDD, VSS, EN, VMEM, SPIKE);
    inout VDD, VSS, EN, VMEM, SPIKE;
    electrical VDD, VSS, EN, VMEM, SPIKE;
    electrical latch, delay;

    parameter real c_int   = 611.8e-15 from (0:1e-9];      // F
    parameter real v_trip  = 0.7537    from (0:1.8];       // V
    parameter real t_reset = 75.67e-9  from [10e-9:10e-6]; // s
    parameter real r_reset = 1e3       from (0:1e5];       // ohm, VMEM to VSS in reset
    parameter real r_out   = 1e3       from (0:1e6];       // ohm, SPIKE to either rail

    // state nodes, 0 to 1 V above VSS
    // The latch is kept slow and of low gain so that Newton cannot jump
    // between its two branches within one step of a few ns, which would
    // end a pulse early. fired_level lies above the latch's midpoint so that
    // the reset engages only once the latch holds itself, otherwise a
    // partial reset can balance the input current and stall VMEM at v_trip.
    localparam real c_state      = 1e-12;  // F
    localparam real g_latch      = 1e-3;   // S, 1 ns
    localparam real g_discharge  = 1e-3;   // S, 1 ns
    localparam real gain         = 4;
    localparam real drive        = 8;
    localparam real state_width  = 0.025;
    localparam real fired_level  = 0.7;
    localparam real empty_level  = 0.15;

    // smoothing widths
    localparam real trip_width   = 0.2e-3; // V
    localparam real enable_width = 20e-3;  // V
    localparam real clear_width  = 2e-3;   // V
    localparam real g_leak       = 1e-12;  // S

    real enable, set, clear, fired, emptying, reset;

    analog begin
        enable   = 0.5 * (1 + tanh((V(EN, VSS) - V(VDD, VSS) / 2) / enable_width));
        set      = 0.5 * (1 + tanh((V(VMEM, VSS) - v_trip) / trip_width));
        clear    = 0.5 * (1 + tanh((V(delay, VSS) - 1) / clear_width));
        fired    = 0.5 * (1 + tanh((V(latch, VSS) - fired_level) / state_width));
        emptying = 0.5 * (1 - tanh((V(latch, VSS) - empty_level) / state_width));
        reset    = 1 - (1 - fired) * enable;

        // latch: bistable, set by the trip, cleared by the delay or by EN low
        I(latch, VSS) <+ c_state * ddt(V(latch, VSS))
                       + g_latch * (V(latch, VSS)
                                    - 0.5 * (1 + tanh(gain * (V(latch, VSS) - 0.5)
                                                      + drive * (set - clear - (1 - enable)))));

        // delay: ramps to 1 V in t_reset while the latch is high, emptied once it is low
        I(delay, VSS) <+ c_state * ddt(V(delay, VSS))
                       - c_state / t_reset * fired
                       + (g_leak + g_discharge * emptying) * V(delay, VSS);

        // With current in and EN high at DC the capacitor is open and the
        // current can only pass a half-on reset, which gives no usable
        // operating point, so benches start with EN low.
        I(VMEM, VSS)  <+ c_int * ddt(V(VMEM, VSS)) + (g_leak + reset / r_reset) * V(VMEM, VSS);
        I(VDD, SPIKE) <+ fired * V(VDD, SPIKE) / r_out;
        I(SPIKE, VSS) <+ (1 - fired) * V(SPIKE, VSS) / r_out;
    end
endmodule
