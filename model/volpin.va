`include "constants.vams"
`include "disciplines.vams"

module volpin(VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TEST_EN, CURV_EN, IBIAS, VREF, ATEST);
inout VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TEST_EN, CURV_EN, IBIAS, VREF, ATEST;
electrical VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TEST_EN, CURV_EN, IBIAS, VREF, ATEST;
electrical BUFOUT;

// REFERENCE CORE
parameter real tref = 27;                          // C, reference temperature of the fit
parameter real dvt = 0.15;                         // V, VT1 - VT2 at tref
parameter real dalpha = 0.0;                       // V/K, alpha1 - alpha2
parameter real curvature = 0.0;                    // V/K^2, second order of VT1 - VT2
parameter real n1 = 1.4 from (1:inf);              // slope factor of M1
parameter real n2 = 1.2 from (1:inf);              // slope factor of M2
parameter real a = 0.0;                            // A of eq. (3.30)
parameter real b = 1.0 from (0:inf);               // B of eq. (3.30) at tref
parameter real b_tc = 0.0;                         // 1/K
parameter real isq1 = 1e-7 from (0:inf);           // A, specific current per square of M1
parameter real isq2 = 1e-7 from (0:inf);           // A, specific current per square of M2
parameter real s1 = 1.0 from (0:inf);              // W/L of M1
parameter real unit_aspect = 1.0 from (0:inf);     // W/L of one M2 unit
parameter real base_units = 18 from (0:inf);       // M2 units at code 0
parameter real i_core = 1e-9 from (0:inf);         // A, core current at tref
parameter real i_core_tc = 0.0;                    // 1/K
parameter real i_core_tc2 = 0.0;                   // 1/K^2
parameter real line = 0.0;                         // V/V, VREF against VDD
parameter real vdd_ref = 1.8 from (0:inf);         // V, supply of the fit

// CURVATURE BRANCH
parameter real s1_curv = 0.0 from [0:inf);         // W/L of the M1 fingers switched in with CURV_EN
parameter real i_core_curv = 1.0 from (0:inf);     // I_core in the curvature mode over I_core in normal mode
parameter real i_comb = 0.0 from [0:inf);          // A, p+ comb leakage at tref
parameter real e_comb = 1.0;                       // eV, activation energy of the comb leakage
parameter real i_native = 0.0 from [0:inf);        // A, native leaker at tref with its source on VSS
parameter real e_native = 0.3;                     // eV, activation energy of the native leaker

// OUTPUT
parameter real n_out = 1.0 from (0:inf);           // r_out = n_out phi_t / I_core
parameter real c_vref = 6e-12 from [0:inf);        // F, VREF to VSS
parameter real c_supply = 0.0 from [0:inf);        // F, VDD to VREF

// PIN THRESHOLDS
parameter real v_edge = 0.02 from (0:inf);         // V, width of the logic threshold

// TEST BUFFER
parameter real offset = 0.0;                       // V, ATEST - VREF at tref
parameter real offset_tc = 0.0;                    // V/K
parameter real offset_tc2 = 0.0;                   // V/K^2
parameter real r_buffer = 1e5 from (0:inf);        // ohm, follower output at the nominal bias
parameter real ibias_nominal = 1e-6 from (0:inf);  // A
parameter real ibias_sat = 1e-12 from (0:inf);     // A, IBIAS diode
parameter real n_bias = 1.4 from (1:inf);          // slope factor of the IBIAS diode
parameter real r_on = 1e4 from (0:inf);            // ohm, switch to ATEST
parameter real g_off = 1e-15 from (0:inf);         // S, open switch and idle output

real phit, delta, supply, s2, vt_difference, current, b_eff, vref_dc, bias, offset_t, closed;
real curv, s1_mode, core, arrhenius, share;
integer pass;

analog function real logic;
    input pin, half, width;
    real pin, half, width;
    logic = 0.5 * (1 + tanh((pin - half) / width));
endfunction

analog begin
    phit = $vt;
    delta = $temperature - `P_CELSIUS0 - tref;
    supply = V(VDD, VSS);

    // TRIM CODE
    s2 = unit_aspect * (base_units
         + logic(V(TRIM0, VSS), supply / 2, v_edge)
         + 2 * logic(V(TRIM1, VSS), supply / 2, v_edge)
         + 4 * logic(V(TRIM2, VSS), supply / 2, v_edge)
         + 8 * logic(V(TRIM3, VSS), supply / 2, v_edge)
         + 16 * logic(V(TRIM4, VSS), supply / 2, v_edge));

    // MODE
    curv = logic(V(CURV_EN, VSS), supply / 2, v_edge);
    s1_mode = s1 + curv * s1_curv;

    // VREF, EQ. (3.31) WITH n1 != n2
    vt_difference = dvt - dalpha * delta + curvature * delta * delta;
    current = i_core * exp(i_core_tc * delta + i_core_tc2 * delta * delta) * (1 + curv * (i_core_curv - 1));
    b_eff = 1 + n1 / n2 * (b + b_tc * delta - 1);
    core = vt_difference / n2
           + phit * ln(s2 * isq2 / (s1_mode * isq1))
           + (n1 - n2) / n2 * phit * ln(current / (2 * `M_E * s1_mode * isq1))
           - n1 / n2 * a * phit;
    vref_dc = core / b_eff + line * (supply - vdd_ref);

    // CURVATURE BRANCH
    // I_c = x I_core leaves M2 for the comb and the native leaker, so M2 carries (1 - x) I_core.
    // The native's source is VREF, so x is found by substitution from VREF without the branch,
    // four passes as in volpin/model.py.
    arrhenius = 1 / $vt(tref + `P_CELSIUS0) - 1 / phit;
    for (pass = 0; pass < 4; pass = pass + 1) begin
        share = curv * (i_comb * exp(e_comb * arrhenius)
                        + i_native * exp(e_native * arrhenius - vref_dc / phit)) / current;
        vref_dc = (core - phit * ln(1 - share)) / b_eff + line * (supply - vdd_ref);
    end

    // VREF POLE
    I(VREF, VSS) <+ current / (n_out * phit) * (V(VREF, VSS) - vref_dc);
    I(VREF, VSS) <+ c_vref * ddt(V(VREF, VSS));
    I(VDD, VREF) <+ c_supply * ddt(V(VDD, VREF));
    I(VDD, VSS) <+ current;

    // TEST BUFFER
    // The follower's transconductance scales with the current into IBIAS, so an open IBIAS
    // leaves its output at g_off.
    I(IBIAS, VSS) <+ ibias_sat * (limexp(V(IBIAS, VSS) / (n_bias * phit)) - 1);
    bias = ibias_sat * limexp(V(IBIAS, VSS) / (n_bias * phit)) / ibias_nominal;
    I(VDD, VSS) <+ 2 * bias * ibias_nominal;  // tail and its mirror
    offset_t = offset + offset_tc * delta + offset_tc2 * delta * delta;
    I(BUFOUT, VSS) <+ (bias / r_buffer + g_off) * (V(BUFOUT, VSS) - V(VREF, VSS) - offset_t);

    // SWITCH TO ATEST
    closed = logic(V(TEST_EN, VSS), supply / 2, v_edge);
    I(BUFOUT, ATEST) <+ (closed / r_on + g_off) * V(BUFOUT, ATEST);
end

endmodule
