// ----------------------------------------------------------------------------
// haute_quad.va    Behavioural model of the quadrature modulator
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// ---- interpolation over the band points -------------------------------------

// Straight lines between the points, held flat outside them. The low band has
// three points, so it passes its last point twice.
`define TABLE(f, f1, f2, f3, f4, y1, y2, y3, y4) \
    ((f) <= (f1) ? (y1) : \
     (f) <= (f2) ? (y1) + ((y2) - (y1)) * ((f) - (f1)) / ((f2) - (f1)) : \
     (f) <= (f3) ? (y2) + ((y3) - (y2)) * ((f) - (f2)) / ((f3) - (f2)) : \
     (f) <= (f4) ? (y3) + ((y4) - (y3)) * ((f) - (f3)) / ((f4) - (f3)) : (y4))

module haute_quad_model(lop, lon, bbip, bbin, bbqp, bbqn, rfout, gnd);

inout lop, lon, bbip, bbin, bbqp, bbqn, rfout, gnd;
electrical lop, lon, bbip, bbin, bbqp, bbqn, rfout, gnd;
electrical lo_sin;

// ---- operating point ---------------------------------------------------------

parameter real    flo  = 2.4e9 from (0:inf);
parameter integer band = 1     from [0:1];

// ---- pins --------------------------------------------------------------------

parameter real r_lo  = 100   from (0:inf);
parameter real r_in  = 5e3   from (0:inf);
parameter real v_cm  = 1.5;
parameter real r_out = 50    from (0:inf);

// ---- band points, Hz ---------------------------------------------------------

parameter real f_l1 = 0.3e9;
parameter real f_l2 = 0.9e9;
parameter real f_l3 = 1.5e9;
parameter real f_h1 = 1.5e9;
parameter real f_h2 = 2.4e9;
parameter real f_h3 = 3.0e9;
parameter real f_h4 = 5.0e9;

// ---- LO quadrature at the quads' switching functions --------------------------
// phase: Q leading I less 90 degrees; amplitude: Q over I, dB

parameter real lo_phase_l1 = 0, lo_phase_l2 = 0, lo_phase_l3 = 0;
parameter real lo_phase_h1 = 0, lo_phase_h2 = 0, lo_phase_h3 = 0, lo_phase_h4 = 0;
parameter real lo_amp_l1 = 0, lo_amp_l2 = 0, lo_amp_l3 = 0;
parameter real lo_amp_h1 = 0, lo_amp_h2 = 0, lo_amp_h3 = 0, lo_amp_h4 = 0;

// ---- conversion transimpedance of quads, summing load and balun, dB ohm ------

parameter real zt_l1 = 40, zt_l2 = 40, zt_l3 = 40;
parameter real zt_h1 = 40, zt_h2 = 40, zt_h3 = 40, zt_h4 = 40;

// ---- Gm stages ---------------------------------------------------------------

parameter real gm_i    = 3.3e-3 from (0:inf);
parameter real gm_q    = 3.3e-3 from (0:inf);
parameter real i_lim   = 2.5e-3 from (0:inf);
parameter real i_off_i = 0;
parameter real i_off_q = 0;

// trim DAC sinks on the four Gm collector nodes
parameter real trim_ip = 0;
parameter real trim_in = 0;
parameter real trim_qp = 0;
parameter real trim_qn = 0;

// ---- output stage ------------------------------------------------------------

parameter real v_sat = 10 from (0:inf);

real omega, phase, gain_q, zt;
real v_lo, v_quad, envelope, lo_i, lo_q;
real v_i, v_q, i_i, i_q, v_open;

analog begin

    // ---- errors at this LO frequency
    omega = `M_TWO_PI * flo;
    if (band == 0) begin
        phase = `TABLE(flo, f_l1, f_l2, f_l3, f_l3 + 1,
                       lo_phase_l1, lo_phase_l2, lo_phase_l3, lo_phase_l3);
        gain_q = `TABLE(flo, f_l1, f_l2, f_l3, f_l3 + 1,
                        lo_amp_l1, lo_amp_l2, lo_amp_l3, lo_amp_l3);
        zt = `TABLE(flo, f_l1, f_l2, f_l3, f_l3 + 1, zt_l1, zt_l2, zt_l3, zt_l3);
    end else begin
        phase = `TABLE(flo, f_h1, f_h2, f_h3, f_h4,
                       lo_phase_h1, lo_phase_h2, lo_phase_h3, lo_phase_h4);
        gain_q = `TABLE(flo, f_h1, f_h2, f_h3, f_h4,
                        lo_amp_h1, lo_amp_h2, lo_amp_h3, lo_amp_h4);
        zt = `TABLE(flo, f_h1, f_h2, f_h3, f_h4, zt_h1, zt_h2, zt_h3, zt_h4);
    end
    phase = phase * `M_PI / 180;
    gain_q = pow(10, gain_q / 20);
    zt = pow(10, zt / 20);

    // ---- LO termination
    I(lop, gnd) <+ V(lop, gnd) / (r_lo / 2);
    I(lon, gnd) <+ V(lon, gnd) / (r_lo / 2);

    // ---- LO quadrature
    // The copy lagging by 90 degrees is the negated derivative over omega,
    // solved on an internal node of 1 ohm to ground.
    v_lo = V(lop, lon);
    I(lo_sin) <+ V(lo_sin) + ddt(v_lo) / omega;
    v_quad = V(lo_sin);

    // Limiting: the sum of squares of a tone and its quadrature copy is its
    // amplitude squared, so dividing by it keeps the phase and drops the level.
    envelope = sqrt(v_lo * v_lo + v_quad * v_quad + 1e-12);
    lo_i = v_lo / envelope;
    // The quads' switching functions, measured, set the phase and the
    // amplitude of Q against I; both reach the conversion.
    lo_q = -gain_q * (v_quad * cos(phase) + v_lo * sin(phase)) / envelope;

    // ---- baseband inputs
    I(bbip, gnd) <+ (V(bbip, gnd) - v_cm) / r_in;
    I(bbin, gnd) <+ (V(bbin, gnd) - v_cm) / r_in;
    I(bbqp, gnd) <+ (V(bbqp, gnd) - v_cm) / r_in;
    I(bbqn, gnd) <+ (V(bbqn, gnd) - v_cm) / r_in;

    // ---- Gm stages, collector current differences
    v_i = V(bbip, bbin);
    v_q = V(bbqp, bbqn);
    i_i = i_lim * tanh(gm_i * v_i / i_lim) + i_off_i + trim_ip - trim_in;
    i_q = i_lim * tanh(gm_q * v_q / i_lim) + i_off_q + trim_qp - trim_qn;

    // ---- quads, summing load and balun
    v_open = zt * (lo_i * i_i + lo_q * i_q);

    // ---- output stage into rfout
    I(rfout, gnd) <+ (V(rfout, gnd) - v_sat * tanh(v_open / v_sat)) / r_out;

end

endmodule
