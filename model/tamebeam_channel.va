// tamebeam channel: behavioural model for AC sweeps near 24 GHz, parameters from bench/model_check.py
`include "disciplines.vams"
`include "constants.vams"

// Each quantity is given at 27 C and nominal supply (x), with its temperature slopes per K and per K^2
// (t1, t2) and its supply slopes per unit of relative supply change and its square (s1, s2).
`define SLOPED(x, t1, t2, s1, s2) \
    parameter real x = 0.0; \
    parameter real t1 = 0.0; \
    parameter real t2 = 0.0; \
    parameter real s1 = 0.0; \
    parameter real s2 = 0.0;
`define AT(x, t1, t2, s1, s2, ds) ((x) + (t1) * dt + (t2) * dt * dt + (s1) * (ds) + (s2) * (ds) * (ds))

// one pole on an internal node, V(node) (1 + s tau) = drive; a time constant under zero is no pole
`define POLE(node, drive, tau) \
    I(node) <+ V(node) - (drive); \
    I(node) <+ ddt(max(tau, 0.0) * V(node));

module tamebeam_channel_model(rfin, outp, outn, range_in, en, i0, i1, i2, i3, i4, ipol,
                              q0, q1, q2, q3, q4, qpol, vcc, vdd, gnd);
    inout rfin, outp, outn, range_in, en, i0, i1, i2, i3, i4, ipol, q0, q1, q2, q3, q4, qpol, vcc, vdd, gnd;
    electrical rfin, outp, outn, range_in, en, i0, i1, i2, i3, i4, ipol, q0, q1, q2, q3, q4, qpol, vcc, vdd, gnd;
    electrical lna_out, vector_i, vector_q, cell_i, cell_q;

    // A complex gain is re + im s / w_ref, which is re + j im at f_ref: a real zero, so that a
    // block keeps its phase near 24 GHz without a delay.
    parameter real f_ref = 24.125e9 from (0:inf);
    parameter real vcc_nominal = 2.5 from (0:inf);
    parameter real vdd_nominal = 1.2 from (0:inf);
    parameter real input_ohm = 50.0 from (0:inf);
    parameter real output_dc = 1.5;

    // lna: complex gain and pole (time constant, s) per range
    `SLOPED(lna_high_re, lna_high_re_t1, lna_high_re_t2, lna_high_re_s1, lna_high_re_s2)
    `SLOPED(lna_high_im, lna_high_im_t1, lna_high_im_t2, lna_high_im_s1, lna_high_im_s2)
    `SLOPED(lna_high_tau, lna_high_tau_t1, lna_high_tau_t2, lna_high_tau_s1, lna_high_tau_s2)
    `SLOPED(lna_low_re, lna_low_re_t1, lna_low_re_t2, lna_low_re_s1, lna_low_re_s2)
    `SLOPED(lna_low_im, lna_low_im_t1, lna_low_im_t2, lna_low_im_s1, lna_low_im_s2)
    `SLOPED(lna_low_tau, lna_low_tau_t1, lna_low_tau_t2, lna_low_tau_s1, lna_low_tau_s2)

    // vecgen: the I and Q vectors, each a complex gain and a pole
    `SLOPED(vec_i_re, vec_i_re_t1, vec_i_re_t2, vec_i_re_s1, vec_i_re_s2)
    `SLOPED(vec_i_im, vec_i_im_t1, vec_i_im_t2, vec_i_im_s1, vec_i_im_s2)
    `SLOPED(vec_i_tau, vec_i_tau_t1, vec_i_tau_t2, vec_i_tau_s1, vec_i_tau_s2)
    `SLOPED(vec_q_re, vec_q_re_t1, vec_q_re_t2, vec_q_re_s1, vec_q_re_s2)
    `SLOPED(vec_q_im, vec_q_im_t1, vec_q_im_t2, vec_q_im_s1, vec_q_im_s2)
    `SLOPED(vec_q_tau, vec_q_tau_t1, vec_q_tau_t2, vec_q_tau_s1, vec_q_tau_s2)

    // DACs: keep-alive unit and five bit weights (A), supply slopes against VDD
    `SLOPED(dac_i_keep, dac_i_keep_t1, dac_i_keep_t2, dac_i_keep_s1, dac_i_keep_s2)
    `SLOPED(dac_i_w0, dac_i_w0_t1, dac_i_w0_t2, dac_i_w0_s1, dac_i_w0_s2)
    `SLOPED(dac_i_w1, dac_i_w1_t1, dac_i_w1_t2, dac_i_w1_s1, dac_i_w1_s2)
    `SLOPED(dac_i_w2, dac_i_w2_t1, dac_i_w2_t2, dac_i_w2_s1, dac_i_w2_s2)
    `SLOPED(dac_i_w3, dac_i_w3_t1, dac_i_w3_t2, dac_i_w3_s1, dac_i_w3_s2)
    `SLOPED(dac_i_w4, dac_i_w4_t1, dac_i_w4_t2, dac_i_w4_s1, dac_i_w4_s2)
    `SLOPED(dac_q_keep, dac_q_keep_t1, dac_q_keep_t2, dac_q_keep_s1, dac_q_keep_s2)
    `SLOPED(dac_q_w0, dac_q_w0_t1, dac_q_w0_t2, dac_q_w0_s1, dac_q_w0_s2)
    `SLOPED(dac_q_w1, dac_q_w1_t1, dac_q_w1_t2, dac_q_w1_s1, dac_q_w1_s2)
    `SLOPED(dac_q_w2, dac_q_w2_t1, dac_q_w2_t2, dac_q_w2_s1, dac_q_w2_s2)
    `SLOPED(dac_q_w3, dac_q_w3_t1, dac_q_w3_t2, dac_q_w3_s1, dac_q_w3_s2)
    `SLOPED(dac_q_w4, dac_q_w4_t1, dac_q_w4_t2, dac_q_w4_s1, dac_q_w4_s2)

    // Gilbert cells: load gain (complex, Ohm), degeneration (Ohm), quad-emitter capacitance (F),
    // forward transit time (s)
    `SLOPED(cell_i_re, cell_i_re_t1, cell_i_re_t2, cell_i_re_s1, cell_i_re_s2)
    `SLOPED(cell_i_im, cell_i_im_t1, cell_i_im_t2, cell_i_im_s1, cell_i_im_s2)
    `SLOPED(cell_i_re_deg, cell_i_re_deg_t1, cell_i_re_deg_t2, cell_i_re_deg_s1, cell_i_re_deg_s2)
    `SLOPED(cell_i_cq, cell_i_cq_t1, cell_i_cq_t2, cell_i_cq_s1, cell_i_cq_s2)
    `SLOPED(cell_i_tf, cell_i_tf_t1, cell_i_tf_t2, cell_i_tf_s1, cell_i_tf_s2)
    `SLOPED(cell_q_re, cell_q_re_t1, cell_q_re_t2, cell_q_re_s1, cell_q_re_s2)
    `SLOPED(cell_q_im, cell_q_im_t1, cell_q_im_t2, cell_q_im_s1, cell_q_im_s2)
    `SLOPED(cell_q_re_deg, cell_q_re_deg_t1, cell_q_re_deg_t2, cell_q_re_deg_s1, cell_q_re_deg_s2)
    `SLOPED(cell_q_cq, cell_q_cq_t1, cell_q_cq_t2, cell_q_cq_s1, cell_q_cq_s2)
    `SLOPED(cell_q_tf, cell_q_tf_t1, cell_q_tf_t2, cell_q_tf_s1, cell_q_tf_s2)

    // outbuf: complex gain
    `SLOPED(buf_re, buf_re_t1, buf_re_t2, buf_re_s1, buf_re_s2)
    `SLOPED(buf_im, buf_im_t1, buf_im_t2, buf_im_s1, buf_im_s2)

    real dt, rf, lv, w_ref, logic, high, on;
    real lna_re, lna_im, lna_tau;
    real tail_i, gm_i, gain_i, tau_i, sign_i, k_i_re, k_i_im;
    real tail_q, gm_q, gain_q, tau_q, sign_q, k_q_re, k_q_im;
    real b_re, b_im, sum_re, sum_im;

    analog begin
        // conditions: temperature from 27 C, each supply relative to nominal
        dt = $temperature - 300.15;
        rf = V(vcc, gnd) / vcc_nominal - 1.0;
        lv = V(vdd, gnd) / vdd_nominal - 1.0;
        w_ref = `M_TWO_PI * f_ref;

        // EN and the control bits are read as static levels against half of VDD
        logic = V(vdd, gnd) / 2.0;
        high = V(range_in, gnd) > logic;
        on = V(en, gnd) > logic;

        // input termination and lna
        I(rfin, gnd) <+ V(rfin, gnd) / input_ohm;
        if (high) begin
            lna_re = `AT(lna_high_re, lna_high_re_t1, lna_high_re_t2, lna_high_re_s1, lna_high_re_s2, rf);
            lna_im = `AT(lna_high_im, lna_high_im_t1, lna_high_im_t2, lna_high_im_s1, lna_high_im_s2, rf);
            lna_tau = `AT(lna_high_tau, lna_high_tau_t1, lna_high_tau_t2, lna_high_tau_s1, lna_high_tau_s2, rf);
        end else begin
            lna_re = `AT(lna_low_re, lna_low_re_t1, lna_low_re_t2, lna_low_re_s1, lna_low_re_s2, rf);
            lna_im = `AT(lna_low_im, lna_low_im_t1, lna_low_im_t2, lna_low_im_s1, lna_low_im_s2, rf);
            lna_tau = `AT(lna_low_tau, lna_low_tau_t1, lna_low_tau_t2, lna_low_tau_s1, lna_low_tau_s2, rf);
        end
        `POLE(lna_out, lna_re * V(rfin, gnd) + ddt(lna_im / w_ref * V(rfin, gnd)), lna_tau)

        // vecgen
        `POLE(vector_i,
              `AT(vec_i_re, vec_i_re_t1, vec_i_re_t2, vec_i_re_s1, vec_i_re_s2, rf) * V(lna_out)
              + ddt(`AT(vec_i_im, vec_i_im_t1, vec_i_im_t2, vec_i_im_s1, vec_i_im_s2, rf) / w_ref * V(lna_out)),
              `AT(vec_i_tau, vec_i_tau_t1, vec_i_tau_t2, vec_i_tau_s1, vec_i_tau_s2, rf))
        `POLE(vector_q,
              `AT(vec_q_re, vec_q_re_t1, vec_q_re_t2, vec_q_re_s1, vec_q_re_s2, rf) * V(lna_out)
              + ddt(`AT(vec_q_im, vec_q_im_t1, vec_q_im_t2, vec_q_im_s1, vec_q_im_s2, rf) / w_ref * V(lna_out)),
              `AT(vec_q_tau, vec_q_tau_t1, vec_q_tau_t2, vec_q_tau_s1, vec_q_tau_s2, rf))

        // DAC tail currents
        tail_i = `AT(dac_i_keep, dac_i_keep_t1, dac_i_keep_t2, dac_i_keep_s1, dac_i_keep_s2, lv)
            + (V(i0, gnd) > logic) * `AT(dac_i_w0, dac_i_w0_t1, dac_i_w0_t2, dac_i_w0_s1, dac_i_w0_s2, lv)
            + (V(i1, gnd) > logic) * `AT(dac_i_w1, dac_i_w1_t1, dac_i_w1_t2, dac_i_w1_s1, dac_i_w1_s2, lv)
            + (V(i2, gnd) > logic) * `AT(dac_i_w2, dac_i_w2_t1, dac_i_w2_t2, dac_i_w2_s1, dac_i_w2_s2, lv)
            + (V(i3, gnd) > logic) * `AT(dac_i_w3, dac_i_w3_t1, dac_i_w3_t2, dac_i_w3_s1, dac_i_w3_s2, lv)
            + (V(i4, gnd) > logic) * `AT(dac_i_w4, dac_i_w4_t1, dac_i_w4_t2, dac_i_w4_s1, dac_i_w4_s2, lv);
        tail_q = `AT(dac_q_keep, dac_q_keep_t1, dac_q_keep_t2, dac_q_keep_s1, dac_q_keep_s2, lv)
            + (V(q0, gnd) > logic) * `AT(dac_q_w0, dac_q_w0_t1, dac_q_w0_t2, dac_q_w0_s1, dac_q_w0_s2, lv)
            + (V(q1, gnd) > logic) * `AT(dac_q_w1, dac_q_w1_t1, dac_q_w1_t2, dac_q_w1_s1, dac_q_w1_s2, lv)
            + (V(q2, gnd) > logic) * `AT(dac_q_w2, dac_q_w2_t1, dac_q_w2_t2, dac_q_w2_s1, dac_q_w2_s2, lv)
            + (V(q3, gnd) > logic) * `AT(dac_q_w3, dac_q_w3_t1, dac_q_w3_t2, dac_q_w3_s1, dac_q_w3_s2, lv)
            + (V(q4, gnd) > logic) * `AT(dac_q_w4, dac_q_w4_t1, dac_q_w4_t2, dac_q_w4_s1, dac_q_w4_s2, lv);

        // Gilbert cells: each side of a lower pair and the quad transistor above it carry half the
        // tail. The pair's gain follows its degenerated gm, and the quad-emitter pole sits at
        // gm / (cq + gm tf).
        gm_i = tail_i / (2.0 * $vt);
        gain_i = gm_i / (1.0 + gm_i * `AT(cell_i_re_deg, cell_i_re_deg_t1, cell_i_re_deg_t2, cell_i_re_deg_s1, cell_i_re_deg_s2, rf));
        tau_i = `AT(cell_i_cq, cell_i_cq_t1, cell_i_cq_t2, cell_i_cq_s1, cell_i_cq_s2, rf) / gm_i
            + `AT(cell_i_tf, cell_i_tf_t1, cell_i_tf_t2, cell_i_tf_s1, cell_i_tf_s2, rf);
        sign_i = (V(ipol, gnd) > logic) ? -1.0 : 1.0;
        k_i_re = sign_i * gain_i * `AT(cell_i_re, cell_i_re_t1, cell_i_re_t2, cell_i_re_s1, cell_i_re_s2, rf);
        k_i_im = sign_i * gain_i * `AT(cell_i_im, cell_i_im_t1, cell_i_im_t2, cell_i_im_s1, cell_i_im_s2, rf);
        `POLE(cell_i, k_i_re * V(vector_i) + ddt(k_i_im / w_ref * V(vector_i)), tau_i)

        gm_q = tail_q / (2.0 * $vt);
        gain_q = gm_q / (1.0 + gm_q * `AT(cell_q_re_deg, cell_q_re_deg_t1, cell_q_re_deg_t2, cell_q_re_deg_s1, cell_q_re_deg_s2, rf));
        tau_q = `AT(cell_q_cq, cell_q_cq_t1, cell_q_cq_t2, cell_q_cq_s1, cell_q_cq_s2, rf) / gm_q
            + `AT(cell_q_tf, cell_q_tf_t1, cell_q_tf_t2, cell_q_tf_s1, cell_q_tf_s2, rf);
        sign_q = (V(qpol, gnd) > logic) ? -1.0 : 1.0;
        k_q_re = sign_q * gain_q * `AT(cell_q_re, cell_q_re_t1, cell_q_re_t2, cell_q_re_s1, cell_q_re_s2, rf);
        k_q_im = sign_q * gain_q * `AT(cell_q_im, cell_q_im_t1, cell_q_im_t2, cell_q_im_s1, cell_q_im_s2, rf);
        `POLE(cell_q, k_q_re * V(vector_q) + ddt(k_q_im / w_ref * V(vector_q)), tau_q)

        // both cells sum into the shared loads and outbuf drives the outputs differentially, with
        // no signal while EN is low
        b_re = on * `AT(buf_re, buf_re_t1, buf_re_t2, buf_re_s1, buf_re_s2, rf);
        b_im = on * `AT(buf_im, buf_im_t1, buf_im_t2, buf_im_s1, buf_im_s2, rf);
        sum_re = 0.5 * b_re * (V(cell_i) + V(cell_q));
        sum_im = 0.5 * b_im / w_ref * (V(cell_i) + V(cell_q));
        V(outp, gnd) <+ output_dc + sum_re + ddt(sum_im);
        V(outn, gnd) <+ output_dc - sum_re - ddt(sum_im);
    end
endmodule
