`timescale 1ns/1fs

module rx_frontend #(
    parameter real T_STEP = 0.5e-9,
    parameter real VDD_DC = 1.2,
    parameter real VIF_HI = 0.0,
    parameter real VIF_LO = 0.0,
    parameter real G_RE = 0.0,
    parameter real G_IM = 0.0,
    parameter real K3 = 0.0,
    parameter real K5 = 0.0,
    parameter real A2_MAX = 1.0e30,
    parameter real B_I_RE = 0.0,
    parameter real B_I_IM = 0.0,
    parameter real B_Q_RE = 0.0,
    parameter real B_Q_IM = 0.0,
    parameter real RL_HI = 0.0,
    parameter real FP_HI = 40.0e6,
    parameter real RL_LO = 0.0,
    parameter real FP_LO = 40.0e6,
    parameter real HCM_K0 = 0.0,
    parameter real HCM_K1 = 0.0,
    parameter real HCM_F1 = 1.0e6,
    parameter real HDI_K0 = 0.0,
    parameter real HDI_K1 = 0.0,
    parameter real HDI_F1 = 1.0e6,
    parameter real HDQ_K0 = 0.0,
    parameter real HDQ_K1 = 0.0,
    parameter real HDQ_F1 = 1.0e6
) (
    input real rf_re,
    input real rf_im,
    input real vdd,
    input logic gain,
    // the parameters of a corner already hold the LO bias that they were measured at, so lob is left out
    input logic [1:0] lob,
    output real if_ip,
    output real if_in,
    output real if_qp,
    output real if_qn
);

    localparam real PI = 3.14159265358979323846;

    real a2, c;
    real ix_re, ix_im;
    real i_i, i_q;
    real rl, a, v_i, v_q;
    real lowpass_i = 0.0, lowpass_q = 0.0;
    real ripple, ripple_last;
    real cm = 0.0, di = 0.0, dq = 0.0;
    real vif;
    bit started = 0;

    // bilinear form of (k0 + k1 s/w1) / (1 + s/w1)
    function automatic real coupling(input real k0, k1, f1, r, r_last, y_last);
        real w;
        w = 1.0 / (PI * f1 * T_STEP);
        return ((k0 + k1 * w) * r + (k0 - k1 * w) * r_last - (1.0 - w) * y_last) / (1.0 + w);
    endfunction

    // inputs are read at the step, so a source that changes them on the same edge is seen one step later
    always #(T_STEP * 1.0e9) begin
        // compression
        a2 = rf_re * rf_re + rf_im * rf_im;
        if (a2 > A2_MAX)
            c = (1.0 + K3 * A2_MAX + K5 * A2_MAX * A2_MAX) * $sqrt(A2_MAX / a2);
        else
            c = 1.0 + K3 * a2 + K5 * a2 * a2;

        // lna current into x
        ix_re = c * (G_RE * rf_re - G_IM * rf_im);
        ix_im = c * (G_RE * rf_im + G_IM * rf_re);

        // down-conversion
        i_i = B_I_RE * ix_re - B_I_IM * ix_im;
        i_q = B_Q_RE * ix_re - B_Q_IM * ix_im;

        // if pole
        if (gain) begin
            rl = RL_HI;
            a = $exp(-2.0 * PI * FP_HI * T_STEP);
            vif = VIF_HI;
        end else begin
            rl = RL_LO;
            a = $exp(-2.0 * PI * FP_LO * T_STEP);
            vif = VIF_LO;
        end
        if (!started) begin
            lowpass_i = i_i;
            lowpass_q = i_q;
        end
        lowpass_i = a * lowpass_i + (1.0 - a) * i_i;
        lowpass_q = a * lowpass_q + (1.0 - a) * i_q;
        v_i = rl * lowpass_i;
        v_q = rl * lowpass_q;

        // supply coupling
        ripple = vdd - VDD_DC;
        if (!started) begin
            ripple_last = ripple;
            cm = HCM_K0 * ripple;
            di = HDI_K0 * ripple;
            dq = HDQ_K0 * ripple;
        end
        cm = coupling(HCM_K0, HCM_K1, HCM_F1, ripple, ripple_last, cm);
        di = coupling(HDI_K0, HDI_K1, HDI_F1, ripple, ripple_last, di);
        dq = coupling(HDQ_K0, HDQ_K1, HDQ_F1, ripple, ripple_last, dq);
        ripple_last = ripple;
        started = 1;

        // outputs
        if_ip = vif + cm + (v_i + di) / 2.0;
        if_in = vif + cm - (v_i + di) / 2.0;
        if_qp = vif + cm + (v_q + dq) / 2.0;
        if_qn = vif + cm - (v_q + dq) / 2.0;

        // an unknown gain pin drives every output to nan, so that it can never pass for low gain
        if (gain !== 1'b0 && gain !== 1'b1) begin
            if_ip = 0.0 / 0.0;
            if_in = if_ip;
            if_qp = if_ip;
            if_qn = if_ip;
        end
    end

endmodule
