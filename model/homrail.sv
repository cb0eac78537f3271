// Real-number model of the homrail comparator, with the period counter in RTL.
`timescale 1ns / 1ps
`include "homrail_tt.svh"

module homrail #(
    // INPUT STAGE
    parameter real VCM_FIRST = `HR_VCM_FIRST,   // V, first point of the gm and tail tables
    parameter real VCM_STEP  = `HR_VCM_STEP,    // V, table spacing
    parameter real GM_0  = `HR_GM_0,            // S, both pairs with the equalizer
    parameter real GM_1  = `HR_GM_1,
    parameter real GM_2  = `HR_GM_2,
    parameter real GM_3  = `HR_GM_3,
    parameter real GM_4  = `HR_GM_4,
    parameter real GM_5  = `HR_GM_5,
    parameter real GM_6  = `HR_GM_6,
    parameter real GM_7  = `HR_GM_7,
    parameter real GM_8  = `HR_GM_8,
    parameter real GM_9  = `HR_GM_9,
    parameter real GM_10 = `HR_GM_10,
    parameter real GM_11 = `HR_GM_11,
    parameter real GM_12 = `HR_GM_12,
    parameter real GM_13 = `HR_GM_13,
    parameter real GM_14 = `HR_GM_14,
    parameter real GM_15 = `HR_GM_15,
    parameter real GM_16 = `HR_GM_16,
    parameter real ITAIL_0  = `HR_ITAIL_0,      // A, In + Ip
    parameter real ITAIL_1  = `HR_ITAIL_1,
    parameter real ITAIL_2  = `HR_ITAIL_2,
    parameter real ITAIL_3  = `HR_ITAIL_3,
    parameter real ITAIL_4  = `HR_ITAIL_4,
    parameter real ITAIL_5  = `HR_ITAIL_5,
    parameter real ITAIL_6  = `HR_ITAIL_6,
    parameter real ITAIL_7  = `HR_ITAIL_7,
    parameter real ITAIL_8  = `HR_ITAIL_8,
    parameter real ITAIL_9  = `HR_ITAIL_9,
    parameter real ITAIL_10 = `HR_ITAIL_10,
    parameter real ITAIL_11 = `HR_ITAIL_11,
    parameter real ITAIL_12 = `HR_ITAIL_12,
    parameter real ITAIL_13 = `HR_ITAIL_13,
    parameter real ITAIL_14 = `HR_ITAIL_14,
    parameter real ITAIL_15 = `HR_ITAIL_15,
    parameter real ITAIL_16 = `HR_ITAIL_16,
    parameter real T_FOLD_0  = `HR_T_FOLD_0,      // s, delay of the fold's output current
    parameter real T_FOLD_1  = `HR_T_FOLD_1,
    parameter real T_FOLD_2  = `HR_T_FOLD_2,
    parameter real T_FOLD_3  = `HR_T_FOLD_3,
    parameter real T_FOLD_4  = `HR_T_FOLD_4,
    parameter real T_FOLD_5  = `HR_T_FOLD_5,
    parameter real T_FOLD_6  = `HR_T_FOLD_6,
    parameter real T_FOLD_7  = `HR_T_FOLD_7,
    parameter real T_FOLD_8  = `HR_T_FOLD_8,
    parameter real T_FOLD_9  = `HR_T_FOLD_9,
    parameter real T_FOLD_10 = `HR_T_FOLD_10,
    parameter real T_FOLD_11 = `HR_T_FOLD_11,
    parameter real T_FOLD_12 = `HR_T_FOLD_12,
    parameter real T_FOLD_13 = `HR_T_FOLD_13,
    parameter real T_FOLD_14 = `HR_T_FOLD_14,
    parameter real T_FOLD_15 = `HR_T_FOLD_15,
    parameter real T_FOLD_16 = `HR_T_FOLD_16,
    parameter real VOS       = `HR_VOS,         // V, systematic input offset
    parameter real TAU_IN    = `HR_TAU_IN,      // s, pins to the pair gates

    // FOLD OUTPUT NODE
    parameter real R_FOLD     = `HR_R_FOLD,     // Ohm
    parameter real C_FOLD     = `HR_C_FOLD,     // F
    parameter real SWING_RISE = `HR_SWING_RISE, // V, vo from the inverter threshold before OUT rises
    parameter real SWING_FALL = `HR_SWING_FALL, // V, the same before OUT falls

    // OUTPUT PATH
    parameter real T_OUT_RISE = `HR_T_OUT_RISE, // s, vo at the threshold to OUT at VDDL/2
    parameter real T_OUT_FALL = `HR_T_OUT_FALL,

    // ENABLE AND TEST LOOP
    parameter real T_ENABLE = `HR_T_ENABLE,     // s, EN rising to OUT valid
    parameter real K_LOOP   = 0.015             // hr_tmloop divider, 510 Ohm tap over 33.2 kOhm
) (
    input  real         vdd, vddl, vss,
    input  real         inp, inn,
    input  real         ibias,
    input  logic        en, tm,
    output logic        out,
    input  logic        clk, rst_n, meas,
    output logic [11:0] count,
    output logic        ovf, done
);

    // INPUT STAGE TABLES
    function automatic real gm_point(input integer k);
        case (k)
            0: gm_point = GM_0;    1: gm_point = GM_1;    2: gm_point = GM_2;
            3: gm_point = GM_3;    4: gm_point = GM_4;    5: gm_point = GM_5;
            6: gm_point = GM_6;    7: gm_point = GM_7;    8: gm_point = GM_8;
            9: gm_point = GM_9;    10: gm_point = GM_10;  11: gm_point = GM_11;
            12: gm_point = GM_12;  13: gm_point = GM_13;  14: gm_point = GM_14;
            15: gm_point = GM_15;  default: gm_point = GM_16;
        endcase
    endfunction

    function automatic real itail_point(input integer k);
        case (k)
            0: itail_point = ITAIL_0;    1: itail_point = ITAIL_1;    2: itail_point = ITAIL_2;
            3: itail_point = ITAIL_3;    4: itail_point = ITAIL_4;    5: itail_point = ITAIL_5;
            6: itail_point = ITAIL_6;    7: itail_point = ITAIL_7;    8: itail_point = ITAIL_8;
            9: itail_point = ITAIL_9;    10: itail_point = ITAIL_10;  11: itail_point = ITAIL_11;
            12: itail_point = ITAIL_12;  13: itail_point = ITAIL_13;  14: itail_point = ITAIL_14;
            15: itail_point = ITAIL_15;  default: itail_point = ITAIL_16;
        endcase
    endfunction

    function automatic real delay_point(input integer k);
        case (k)
            0: delay_point = T_FOLD_0;    1: delay_point = T_FOLD_1;    2: delay_point = T_FOLD_2;
            3: delay_point = T_FOLD_3;    4: delay_point = T_FOLD_4;    5: delay_point = T_FOLD_5;
            6: delay_point = T_FOLD_6;    7: delay_point = T_FOLD_7;    8: delay_point = T_FOLD_8;
            9: delay_point = T_FOLD_9;    10: delay_point = T_FOLD_10;  11: delay_point = T_FOLD_11;
            12: delay_point = T_FOLD_12;  13: delay_point = T_FOLD_13;  14: delay_point = T_FOLD_14;
            15: delay_point = T_FOLD_15;  default: delay_point = T_FOLD_16;
        endcase
    endfunction

    function automatic real table_point(input integer which, input integer k);
        case (which)
            0: table_point = gm_point(k);
            1: table_point = itail_point(k);
            default: table_point = delay_point(k);
        endcase
    endfunction

    // Linear between table points, held at the end points outside the table.
    localparam integer GM = 0, ITAIL = 1, DELAY = 2;

    function automatic real table_at(input integer which, input real vcm);
        real position, share;
        integer k;
        position = (vcm - VCM_FIRST) / VCM_STEP;
        if (position <= 0.0)
            return table_point(which, 0);
        if (position >= 16.0)
            return table_point(which, 16);
        k = $rtoi(position);
        share = position - k;
        return table_point(which, k) * (1.0 - share) + table_point(which, k + 1) * share;
    endfunction

    // FOLD CURRENT
    // The pairs' tails bound the current that can be steered into the fold.
    function automatic real fold_current(input real vid, input real vcm);
        real gm, limit;
        gm = table_at(GM, vcm);
        limit = table_at(ITAIL, vcm);
        return limit * $tanh(gm * vid / limit);
    endfunction

    // EDGE DELAY
    // vo leaves from where the underdrive held it, at most the clamp swing, and the overdrive's
    // fold current charges C_FOLD back to the first inverter's threshold. The current reaches vo
    // T_FOLD late on average, through the cascodes and the mirror.
    function automatic real edge_delay(input real overdrive, input real underdrive,
                                       input real vcm, input bit rising);
        real drive, start, swing, fold, network;
        drive = fold_current(overdrive, vcm);
        swing = rising ? SWING_RISE : SWING_FALL;
        start = fold_current(underdrive, vcm) * R_FOLD;
        if (start > swing)
            start = swing;
        fold = C_FOLD * start / drive + table_at(DELAY, vcm);
        network = TAU_IN * $ln(1.0 + underdrive / overdrive);
        return network + fold + (rising ? T_OUT_RISE : T_OUT_FALL);
    endfunction

    // DECISIONS
    logic        decision = 1'b0;   // sign of the input, as last decided
    logic        out_core = 1'b0;   // OUT before the enable gate
    logic        evaluate = 1'b0;
    logic [32:0] edge_due = '0;     // generation and level of each scheduled edge
    integer      generation = 0;    // moves on with EN, so edges from before are dropped
    integer      ready = -1;        // generation whose enable time has passed
    real         peak = 0.0;        // largest |vid| since the last decision
    real         last_edge = 0.0;   // ns, latest scheduled OUT edge

    wire loop_on = tm && en;

    // Both inputs can change in one time step, so decide once they have.
    always @(inp, inn, vdd, loop_on, out, en)
        evaluate <= ~evaluate;

    always @(evaluate) begin : decide
        real vid, vcm, magnitude, delay_ns, at;
        logic sign;

        if (loop_on) begin
            vid = (out ? -K_LOOP * vdd : K_LOOP * vdd) - VOS;
            vcm = inn;
        end else begin
            vid = inp - inn - VOS;
            vcm = 0.5 * (inp + inn);
        end
        magnitude = vid < 0.0 ? -vid : vid;

        if (vid != 0.0) begin
            sign = vid > 0.0;
            if (sign != decision) begin
                delay_ns = 1e9 * edge_delay(magnitude, peak, vcm, sign);
                at = $realtime + delay_ns;
                if (at < last_edge)
                    at = last_edge;
                last_edge = at;
                decision = sign;
                peak = magnitude;
                // Transport delay: every edge is kept, so OUT follows inputs faster than it.
                if (en)
                    edge_due <= #(at - $realtime) {generation[31:0], sign};
            end else if (magnitude > peak) begin
                peak = magnitude;
            end
        end

        if (!en)
            out_core = decision;
    end

    always @(edge_due)
        if (edge_due[32:1] == generation[31:0])
            out_core = edge_due[0];

    // ENABLE
    always @(en) begin
        generation = generation + 1;
        last_edge = $realtime;
        if (en)
            ready <= #(1e9 * T_ENABLE) generation;
    end

    assign out = en && ready == generation && out_core;

    // COUNTER
    hr_counter counter (
        .clk   (clk),
        .rst_n (rst_n),
        .meas  (meas),
        .out   (out),
        .count (count),
        .ovf   (ovf),
        .done  (done)
    );

endmodule
