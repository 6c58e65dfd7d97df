// diatank: behavioural model of the 2.4 GHz differential LC VCO. Hand-written.
//
// A static map (no state, no events: OpenVAF is continuous-time only) of the settled carrier
// frequency, differential swing and tail current against VTUNE, the band code, the supply and
// the temperature:
//
//   f = 1 / (2 pi sqrt(L(T) C)),  C = C_band(BAND, VTUNE, A) + C_core(A, I) + C_buf + C_pk + C_coil(f)
//
// each C a block's large-signal effective capacitance at the settled swing (the fundamental's
// quadrature current of the block driven by a sinusoid: diatank/model.py), the varactor's
// averaged over the swing here;
//
//   A = A_set + dA/dI (I - i_ref) + dA/dVDD (VDD - vdd_ref)
//                                            the swing at which the detector's VPK meets VSET
//                                            plus the slow ota's input requirement (VPK read on
//                                            the tank as the core drives its common mode)
//   I = pi A G_tank / (2 k)                  the tail current at which the current-limited NMOS
//                                            pair's fundamental, (2/pi) k I, feeds the tank's
//                                            loss G_tank A (k from the core's block runs)
//
// A, C, I and the coil's own C_coil(f) and loss depend on f and on each other: a fixed-point
// iteration solves them (each pass moves f by the change of a few fF in 2 pF).
//
// Pins: inputs vtune, band2..band0 (1.2 V logic, decoded by a smooth step at VDD/2), vdd;
// outputs f_ghz (the carrier in GHz), a_v (the differential peak swing in V) and i_ma (the
// tail current in mA), each a voltage to ref. Temperature from $temperature.
//
// The band's capacitance is C_band = c_fix + the code's steps + the varactor's average.
//
// Every parameter comes from the model bench's block simulations (diatank/model.py), which
// pass all of them: the defaults are zeros and would give no frequency. Each fitted quantity q
// follows temperature as q + q_t1 (T - tnom) + q_t2 (T - tnom)^2 (fitted through the block
// runs' temperatures; with one temperature both coefficients are zero). Units: F, S, V, A, Hz.

`include "constants.vams"
`include "disciplines.vams"

`define NQ 64     // points of the average over the swing (midpoint rule in the phase)
`define NFIX 30   // passes of the fixed-point iteration in f

module diatank_vco(vtune, band2, band1, band0, vdd, f_ghz, a_v, i_ma, ref);
    inout vtune, band2, band1, band0, vdd, f_ghz, a_v, i_ma, ref;
    electrical vtune, band2, band1, band0, vdd, f_ghz, a_v, i_ma, ref;

    // references (not fitted)
    parameter real tnom = 25.0;          // C: the temperature the coefficients refer to
    parameter real vdd_ref = 1.2;        // V: the supply the swing's A_set refers to
    parameter real vt_ref = 0.6;         // V: the VTUNE the band's loss refers to
    parameter real a_ref = 0.9;          // V: the swing the core's coefficients refer to
    parameter real i_ref = 2.5e-3;       // A: the tail current the core's coefficients refer to
    parameter real f_ref = 2.45e9;       // Hz: the block runs' drive; the coil's fit reference
    parameter real logic_w = 0.02;       // V: width of the band inputs' decoding step
    // the coil's series inductance at its -25, 0, 25 and 200 C sets, linear between (the coil
    // macro model's own law: netlist/coil.spice)
    parameter real ls_m25 = 0.0;
    parameter real ls_0 = 0.0;
    parameter real ls_25 = 0.0;
    parameter real ls_200 = 0.0;

    // swing: A = a_set + a_i (I - i_ref) + a_vdd (VDD - vdd_ref)
    parameter real a_set = 0.0;  parameter real a_set_t1 = 0.0;  parameter real a_set_t2 = 0.0;
    parameter real a_i = 0.0;    parameter real a_i_t1 = 0.0;    parameter real a_i_t2 = 0.0;
    parameter real a_vdd = 0.0;  parameter real a_vdd_t1 = 0.0;  parameter real a_vdd_t2 = 0.0;
    // band: fixed part (every switch off, the varactor at its least), one step per code bit
    parameter real c_fix = 0.0;  parameter real c_fix_t1 = 0.0;  parameter real c_fix_t2 = 0.0;
    parameter real c_bit0 = 0.0; parameter real c_bit0_t1 = 0.0; parameter real c_bit0_t2 = 0.0;
    parameter real c_bit1 = 0.0; parameter real c_bit1_t1 = 0.0; parameter real c_bit1_t2 = 0.0;
    parameter real c_bit2 = 0.0; parameter real c_bit2_t1 = 0.0; parameter real c_bit2_t2 = 0.0;
    // varactor: C(u) = cv_span (1 + tanh((cv_v0 - u) / cv_w)) / 2 of its control u = VTUNE
    // less cv_m times the tank's swing, averaged over the swing
    parameter real cv_span = 0.0; parameter real cv_span_t1 = 0.0; parameter real cv_span_t2 = 0.0;
    parameter real cv_v0 = 0.0;  parameter real cv_v0_t1 = 0.0;  parameter real cv_v0_t2 = 0.0;
    parameter real cv_w = 0.0;   parameter real cv_w_t1 = 0.0;   parameter real cv_w_t2 = 0.0;
    parameter real cv_m = 0.0;   parameter real cv_m_t1 = 0.0;   parameter real cv_m_t2 = 0.0;
    // band's loss at f_ref: fixed, per code bit, and its VTUNE dependence about vt_ref
    parameter real g_fix = 0.0;  parameter real g_fix_t1 = 0.0;  parameter real g_fix_t2 = 0.0;
    parameter real g_bit0 = 0.0; parameter real g_bit0_t1 = 0.0; parameter real g_bit0_t2 = 0.0;
    parameter real g_bit1 = 0.0; parameter real g_bit1_t1 = 0.0; parameter real g_bit1_t2 = 0.0;
    parameter real g_bit2 = 0.0; parameter real g_bit2_t1 = 0.0; parameter real g_bit2_t2 = 0.0;
    parameter real g_vt1 = 0.0;  parameter real g_vt1_t1 = 0.0;  parameter real g_vt1_t2 = 0.0;
    parameter real g_vt2 = 0.0;  parameter real g_vt2_t1 = 0.0;  parameter real g_vt2_t2 = 0.0;
    // core: C = cc0 + cc_i (I - i_ref) + cc_a (A - a_ref); k = kc0 + kc_i (I - i_ref) + kc_a (A - a_ref)
    parameter real cc0 = 0.0;    parameter real cc0_t1 = 0.0;    parameter real cc0_t2 = 0.0;
    parameter real cc_i = 0.0;   parameter real cc_i_t1 = 0.0;   parameter real cc_i_t2 = 0.0;
    parameter real cc_a = 0.0;   parameter real cc_a_t1 = 0.0;   parameter real cc_a_t2 = 0.0;
    parameter real kc0 = 0.0;    parameter real kc0_t1 = 0.0;    parameter real kc0_t2 = 0.0;
    parameter real kc_i = 0.0;   parameter real kc_i_t1 = 0.0;   parameter real kc_i_t2 = 0.0;
    parameter real kc_a = 0.0;   parameter real kc_a_t1 = 0.0;   parameter real kc_a_t2 = 0.0;
    // buffer (into its next stage) and peak detector: input capacitance, loss at f_ref
    parameter real c_buf = 0.0;  parameter real c_buf_t1 = 0.0;  parameter real c_buf_t2 = 0.0;
    parameter real g_buf = 0.0;  parameter real g_buf_t1 = 0.0;  parameter real g_buf_t2 = 0.0;
    parameter real c_pk = 0.0;   parameter real c_pk_t1 = 0.0;   parameter real c_pk_t2 = 0.0;
    parameter real g_pk = 0.0;   parameter real g_pk_t1 = 0.0;   parameter real g_pk_t2 = 0.0;
    // coil's own, beside L(T), with x = f/f_ref: C_coil = cl0 + cl2 x^2 + cl4 / x^4 (the last
    // its series loss's share, R^2 / (w^4 L^3)); G_coil = gl0 / x^2 + gl1 + gl2 x^2
    parameter real cl0 = 0.0;    parameter real cl0_t1 = 0.0;    parameter real cl0_t2 = 0.0;
    parameter real cl2 = 0.0;    parameter real cl2_t1 = 0.0;    parameter real cl2_t2 = 0.0;
    parameter real cl4 = 0.0;    parameter real cl4_t1 = 0.0;    parameter real cl4_t2 = 0.0;
    parameter real gl0 = 0.0;    parameter real gl0_t1 = 0.0;    parameter real gl0_t2 = 0.0;
    parameter real gl1 = 0.0;    parameter real gl1_t1 = 0.0;    parameter real gl1_t2 = 0.0;
    parameter real gl2 = 0.0;    parameter real gl2_t1 = 0.0;    parameter real gl2_t2 = 0.0;

    // q at the temperature: q + t1 dt + t2 dt^2
    analog function real tq;
        input q, t1, t2, dt;
        real q, t1, t2, dt;
        begin
            tq = q + t1 * dt + t2 * dt * dt;
        end
    endfunction

    // the coil model's law: linear through the -25, 0, 25 and 200 C sets, extended along the
    // end segments
    analog function real pwt;
        input t, vm25, v0, v25, v200;
        real t, vm25, v0, v25, v200;
        begin
            if (t < 0.0)
                pwt = vm25 + (v0 - vm25) * (t + 25.0) / 25.0;
            else if (t < 25.0)
                pwt = v0 + (v25 - v0) * t / 25.0;
            else
                pwt = v25 + (v200 - v25) * (t - 25.0) / 175.0;
        end
    endfunction

    real temp, dt, vt, vsup, b0, b1, b2, a, a0, ai, lt;
    real cfix, cb0, cb1, cb2, cvs, cv0, cvw, cvm, gfix, gb0, gb1, gb2, gv1, gv2;
    real cc0t, ccit, ccat, kc0t, kcit, kcat, cbuf, gbuf, cpk, gpk;
    real cl0t, cl2t, cl4t, gl0t, gl1t, gl2t;
    real th, u, cvar, cband, gband, f, itail, k, ccore, ccoil, gtank, c, x;
    integer n, m;

    analog begin
        temp = $temperature - `P_CELSIUS0;
        dt = temp - tnom;
        vt = V(vtune, ref);
        vsup = V(vdd, ref);
        // band code bits: a smooth step at half the supply
        b0 = 0.5 * (1.0 + tanh((V(band0, ref) - 0.5 * vsup) / logic_w));
        b1 = 0.5 * (1.0 + tanh((V(band1, ref) - 0.5 * vsup) / logic_w));
        b2 = 0.5 * (1.0 + tanh((V(band2, ref) - 0.5 * vsup) / logic_w));

        // the parameters at the temperature
        cfix = tq(c_fix, c_fix_t1, c_fix_t2, dt);
        cb0 = tq(c_bit0, c_bit0_t1, c_bit0_t2, dt);
        cb1 = tq(c_bit1, c_bit1_t1, c_bit1_t2, dt);
        cb2 = tq(c_bit2, c_bit2_t1, c_bit2_t2, dt);
        cvs = tq(cv_span, cv_span_t1, cv_span_t2, dt);
        cv0 = tq(cv_v0, cv_v0_t1, cv_v0_t2, dt);
        cvw = tq(cv_w, cv_w_t1, cv_w_t2, dt);
        cvm = tq(cv_m, cv_m_t1, cv_m_t2, dt);
        gfix = tq(g_fix, g_fix_t1, g_fix_t2, dt);
        gb0 = tq(g_bit0, g_bit0_t1, g_bit0_t2, dt);
        gb1 = tq(g_bit1, g_bit1_t1, g_bit1_t2, dt);
        gb2 = tq(g_bit2, g_bit2_t1, g_bit2_t2, dt);
        gv1 = tq(g_vt1, g_vt1_t1, g_vt1_t2, dt);
        gv2 = tq(g_vt2, g_vt2_t1, g_vt2_t2, dt);
        cc0t = tq(cc0, cc0_t1, cc0_t2, dt);
        ccit = tq(cc_i, cc_i_t1, cc_i_t2, dt);
        ccat = tq(cc_a, cc_a_t1, cc_a_t2, dt);
        kc0t = tq(kc0, kc0_t1, kc0_t2, dt);
        kcit = tq(kc_i, kc_i_t1, kc_i_t2, dt);
        kcat = tq(kc_a, kc_a_t1, kc_a_t2, dt);
        cbuf = tq(c_buf, c_buf_t1, c_buf_t2, dt);
        gbuf = tq(g_buf, g_buf_t1, g_buf_t2, dt);
        cpk = tq(c_pk, c_pk_t1, c_pk_t2, dt);
        gpk = tq(g_pk, g_pk_t1, g_pk_t2, dt);
        cl0t = tq(cl0, cl0_t1, cl0_t2, dt);
        cl2t = tq(cl2, cl2_t1, cl2_t2, dt);
        cl4t = tq(cl4, cl4_t1, cl4_t2, dt);
        gl0t = tq(gl0, gl0_t1, gl0_t2, dt);
        gl1t = tq(gl1, gl1_t1, gl1_t2, dt);
        gl2t = tq(gl2, gl2_t1, gl2_t2, dt);

        // the amplitude map at the tail current I_ref: the settled differential peak swing
        a0 = tq(a_set, a_set_t1, a_set_t2, dt) + tq(a_vdd, a_vdd_t1, a_vdd_t2, dt) * (vsup - vdd_ref);
        ai = tq(a_i, a_i_t1, a_i_t2, dt);

        // the coil's inductance
        lt = pwt(temp, ls_m25, ls_0, ls_25, ls_200);

        // the band's fixed part and switched units by code; its loss at f_ref
        cband = cfix + b0 * cb0 + b1 * cb1 + b2 * cb2;
        gband = gfix + b0 * gb0 + b1 * gb1 + b2 * gb2 + gv1 * (vt - vt_ref)
                + gv2 * (vt - vt_ref) * (vt - vt_ref);

        // f, the swing, the tail current and the parts that follow them, solved together
        f = f_ref;
        itail = i_ref;
        for (n = 0; n < `NFIX; n = n + 1) begin
            x = f / f_ref;
            a = a0 + ai * (itail - i_ref);
            // the varactor's large-signal capacitance: its C-V averaged over the swing with the
            // fundamental's weighting, (2/pi) integral over 0..pi of C(vt - cv_m A cos th) sin^2 th
            cvar = 0.0;
            for (m = 0; m < `NQ; m = m + 1) begin
                th = `M_PI * (m + 0.5) / `NQ;
                u = vt - cvm * a * cos(th);
                cvar = cvar + sin(th) * sin(th) * 0.5 * (1.0 + tanh((cv0 - u) / cvw));
            end
            cvar = cvs * cvar * 2.0 / `NQ;
            ccoil = cl0t + cl2t * x * x + cl4t / (x * x * x * x);
            // the tank's loss: the coil's, and the blocks' (series losses, as f^2)
            gtank = gl0t / (x * x) + gl1t + gl2t * x * x + (gband + gbuf + gpk) * x * x;
            k = kc0t + kcit * (itail - i_ref) + kcat * (a - a_ref);
            itail = `M_PI * a * gtank / (2.0 * k);
            ccore = cc0t + ccit * (itail - i_ref) + ccat * (a - a_ref);
            c = cband + cvar + ccore + cbuf + cpk + ccoil;
            f = 1.0 / (2.0 * `M_PI * sqrt(lt * c));
        end

        V(f_ghz, ref) <+ f * 1.0e-9;
        V(a_v, ref) <+ a;
        V(i_ma, ref) <+ itail * 1.0e3;
    end
endmodule
