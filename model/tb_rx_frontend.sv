`timescale 1ns/1fs

module tb_rx_frontend;

    `include "params.svh"

    localparam real PI = 3.14159265358979323846;
    localparam integer MAX_RIPPLES = 16;

    real a1 = 0.0, f1 = 0.0, a2 = 0.0, f2 = 0.0;
    real vdd_dc = VDD_DC, ripple = 0.0, tstart = 0.0, tstop;
    real fripple [0:MAX_RIPPLES-1];
    integer ripples = 0;
    integer gain_setting = 1;
    string out_name, list, piece;
    integer out, steps, k, i, first;
    real t, swing;

    real rf_re = 0.0, rf_im = 0.0, vdd = VDD_DC;
    logic gain;
    real if_ip, if_in, if_qp, if_qn;

    rx_frontend #(
        .T_STEP(T_STEP), .VDD_DC(VDD_DC), .VIF_HI(VIF_HI), .VIF_LO(VIF_LO),
        .G_RE(G_RE), .G_IM(G_IM), .K3(K3), .K5(K5), .A2_MAX(A2_MAX),
        .B_I_RE(B_I_RE), .B_I_IM(B_I_IM), .B_Q_RE(B_Q_RE), .B_Q_IM(B_Q_IM),
        .RL_HI(RL_HI), .FP_HI(FP_HI), .RL_LO(RL_LO), .FP_LO(FP_LO),
        .HCM_K0(HCM_K0), .HCM_K1(HCM_K1), .HCM_F1(HCM_F1),
        .HDI_K0(HDI_K0), .HDI_K1(HDI_K1), .HDI_F1(HDI_F1),
        .HDQ_K0(HDQ_K0), .HDQ_K1(HDQ_K1), .HDQ_F1(HDQ_F1)
    ) dut (
        .rf_re(rf_re), .rf_im(rf_im), .vdd(vdd), .gain(gain), .lob(2'b00),
        .if_ip(if_ip), .if_in(if_in), .if_qp(if_qp), .if_qn(if_qn)
    );

    initial begin
        // stimulus
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("f1=%f", f1));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("f2=%f", f2));
        void'($value$plusargs("gain=%d", gain_setting));
        void'($value$plusargs("vdd=%f", vdd_dc));
        void'($value$plusargs("ripple=%f", ripple));
        void'($value$plusargs("tstart=%f", tstart));
        if (!$value$plusargs("tstop=%f", tstop))
            $fatal(1, "+tstop= is missing");
        if (!$value$plusargs("out=%s", out_name))
            $fatal(1, "+out= is missing");
        if (gain_setting != 0 && gain_setting != 1)
            $fatal(1, "+gain= must be 0 or 1");
        gain = gain_setting[0];

        // ripple tones, a comma list
        if ($value$plusargs("fripple=%s", list)) begin
            first = 0;
            for (i = 0; i <= list.len(); i++)
                if (i == list.len() || list[i] == ",") begin
                    if (ripples == MAX_RIPPLES)
                        $fatal(1, "+fripple= holds more than %0d tones", MAX_RIPPLES);
                    piece = list.substr(first, i - 1);
                    fripple[ripples] = piece.atoreal();
                    if (!(fripple[ripples] > 0.0))
                        $fatal(1, "+fripple= holds a tone that is not a positive number: %s", piece);
                    ripples++;
                    first = i + 1;
                end
        end
        if (ripple != 0.0 && ripples == 0)
            $fatal(1, "+ripple= needs +fripple=");

        out = $fopen(out_name, "w");
        if (out == 0)
            $fatal(1, "cannot open %s", out_name);

        // the model steps on the same edges, so it reads each value one step after it is driven
        steps = $rtoi(tstop / T_STEP + 0.5);
        for (k = 0; k <= steps; k++) begin
            t = k * T_STEP;
            rf_re <= a1 * $cos(2.0 * PI * f1 * t) + a2 * $cos(2.0 * PI * f2 * t);
            rf_im <= a1 * $sin(2.0 * PI * f1 * t) + a2 * $sin(2.0 * PI * f2 * t);
            swing = 0.0;
            for (i = 0; i < ripples; i++)
                swing += ripple * $sin(2.0 * PI * fripple[i] * t);
            vdd <= vdd_dc + swing;
            if (k > 0 && t > tstart - T_STEP / 4.0)
                $fstrobe(out, "%.12e %.12e %.12e %.12e %.12e", t, if_ip, if_in, if_qp, if_qn);
            #(T_STEP * 1.0e9);
        end

        $fdisplay(out, "end");
        $fclose(out);
        $finish(0);
    end

endmodule
