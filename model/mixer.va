// Mixer macromodel

// Ports: rf_p rf_n lo_p lo_n if_p if_n vss. The extra port vss is the
// reference of the port impedances and of the IF output level.
//
// Model-card parameters, names kept stable for every deck that uses them:
//   r_in, c_in      RF port, shunt resistance and capacitance per side to vss
//   r_lo, c_lo      LO port, shunt resistance and capacitance per side to vss
//   g_c             conversion transconductance, A/V
//   v_3             third-order voltage, i = g_c (v - v^3 / v_3^2), V
//   v_sw            commutation voltage of tanh(v_lo,d / v_sw), V
//   theta_deg       LO phase lag of the gate drive at f_lo, 0 to 360 degrees
//   theta_rf_deg    further lag of the conversion at f_lo, put on the RF path,
//                   0 to 180 degrees, 0 by default
//   f_lo            frequency at which the all-passes give their lags, Hz
//   r_eff, c_if     differential IF node resistance and capacitance
//   v_lim           soft limit of the IF node, v_lim tanh(v / v_lim), V
//   v_5             fifth-order voltage of the IF node's conductance,
//                   i = (v + v^5 / v_5^4) / r_eff, V, 1e6 (none) by default
//   a_sf            follower voltage gain, open circuit
//   r_out           follower output resistance per side
//   v_if_dc         IF output DC level against vss, V
//
// v is half the differential RF port voltage, the voltage each transconductor
// gate sees, through a first-order all-pass of theta_rf_deg. v_lo,d is the
// differential LO port voltage through a first-order all-pass of theta_deg,
// and the IF node carries the differential x-y voltage.

`include "constants.vams"
`include "disciplines.vams"

module mixer(rf_p, rf_n, lo_p, lo_n, if_p, if_n, vss);
    inout rf_p, rf_n, lo_p, lo_n, if_p, if_n, vss;
    electrical rf_p, rf_n, lo_p, lo_n, if_p, if_n, vss;
    electrical lo_low, rf_low, node;

    parameter real r_in = 10e3 from (0:inf);
    parameter real c_in = 100e-15 from [0:inf);
    parameter real r_lo = 20e3 from (0:inf);
    parameter real c_lo = 150e-15 from [0:inf);
    parameter real g_c = 5e-3 from [0:inf);
    parameter real v_3 = 0.5 from (0:inf);
    parameter real v_sw = 0.05 from (0:inf);
    parameter real theta_deg = 60 from [0:360);
    parameter real theta_rf_deg = 0 from [0:180);
    parameter real f_lo = 2.4e9 from (0:inf);
    parameter real r_eff = 1e3 from (0:inf);
    parameter real c_if = 0.4e-12 from [0:inf);
    parameter real v_lim = 0.5 from (0:inf);
    parameter real v_5 = 1e6 from (0:inf);
    parameter real a_sf = 0.8 from (0:inf);
    parameter real r_out = 200 from (0:inf);
    parameter real v_if_dc = 0.37;

    real lag, polarity, tau, tau_rf, v_port, v, v_node, square, v_lo, v_lo_delayed, i_conv, v_node_limited;

    analog begin
        // Set the all-pass time constant for the phase lag at f_lo
        // A first-order all-pass lags by less than 180 degrees, so a larger
        // lag is an inversion followed by the rest.
        if (theta_deg < 180) begin
            lag = theta_deg;
            polarity = 1;
        end else begin
            lag = theta_deg - 180;
            polarity = -1;
        end
        tau = tan(lag * `M_PI / 360) / (2 * `M_PI * f_lo);
        tau_rf = tan(theta_rf_deg * `M_PI / 360) / (2 * `M_PI * f_lo);

        // Load the RF and LO ports
        I(rf_p, vss) <+ V(rf_p, vss) / r_in + c_in * ddt(V(rf_p, vss));
        I(rf_n, vss) <+ V(rf_n, vss) / r_in + c_in * ddt(V(rf_n, vss));
        I(lo_p, vss) <+ V(lo_p, vss) / r_lo + c_lo * ddt(V(lo_p, vss));
        I(lo_n, vss) <+ V(lo_n, vss) / r_lo + c_lo * ddt(V(lo_n, vss));

        // Delay the LO by a first-order all-pass, (1 - s tau) / (1 + s tau)
        // The internal node is a unit-conductance low-pass of the LO, and the
        // all-pass output is twice the low-pass less its input.
        v_lo = V(lo_p, lo_n);
        I(lo_low) <+ V(lo_low) - v_lo + tau * ddt(V(lo_low));
        v_lo_delayed = polarity * (2 * V(lo_low) - v_lo);

        // Delay the RF by a first-order all-pass of its own
        // The lag stands for the coupler, the transconductor and the quad's
        // steering, which the gate drive's lag leaves out.
        v_port = V(rf_p, rf_n) / 2;
        I(rf_low) <+ V(rf_low) - v_port + tau_rf * ddt(V(rf_low));
        v = 2 * V(rf_low) - v_port;

        // Convert with a cubic term and a smooth commutation
        i_conv = g_c * (v - v * v * v / (v_3 * v_3)) * tanh(v_lo_delayed / v_sw);

        // Load the IF node
        // The quad draws the converted current out of x, so a positive RF
        // voltage with the LO high pulls the IF node down.
        // The fifth-order term is the node's own compression beyond the
        // limiters'.
        v_node = V(node);
        square = (v_node / v_5) * (v_node / v_5);
        I(node) <+ v_node * (1 + square * square) / r_eff + c_if * ddt(v_node) + i_conv;

        // Limit the IF swing softly
        v_node_limited = v_lim * tanh(v_node / v_lim);

        // Drive the outputs through the followers
        I(if_p, vss) <+ (V(if_p, vss) - v_if_dc - a_sf * v_node_limited / 2) / r_out;
        I(if_n, vss) <+ (V(if_n, vss) - v_if_dc + a_sf * v_node_limited / 2) / r_out;
    end
endmodule
