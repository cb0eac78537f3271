// Real-number model of the homrail comparator, with the period counter in RTL.
`timescale 1ns / 1ps

// Corner parameters, homrail_tt.svh unless the build names another set.
`ifndef HR_PARAMS
`define HR_PARAMS "homrail_tt.svh"
`endif
`include `HR_PARAMS

module homrail #(
    // CHARACTERISED SUPPLIES
    parameter real VDD_SET  = `HR_VDD,          // V, supply of the block runs
    parameter real VDDL_SET = `HR_VDDL,

    // INPUT STAGE
    parameter real VOS       = `HR_VOS,         // V, systematic input offset
    parameter real TAU_IN    = `HR_TAU_IN,      // s, pins to the pair gates
    parameter real VCM_FIRST = `HR_VCM_FIRST,   // V, first point of the VCM tables
    parameter real VCM_STEP  = `HR_VCM_STEP,

    // FOLD OUTPUT NODE
    parameter real C_FOLD     = `HR_C_FOLD,     // F
    parameter real LOAD_FIRST = `HR_LOAD_FIRST, // V, vo above the inverter threshold, first load point
    parameter real LOAD_STEP  = `HR_LOAD_STEP,

    // FIRST INVERTER AND OUTPUT PATH
    parameter real TAU_RISE  = `HR_TAU_RISE,    // s, first inverter's pole before a rising OUT
    parameter real TAU_FALL  = `HR_TAU_FALL,
    parameter real U_RISE    = `HR_U_RISE,      // V, its output swing referred to vo
    parameter real U_FALL    = `HR_U_FALL,
    parameter real T_HV_RISE = `HR_T_HV_RISE,   // s, first inverter to out_hv
    parameter real T_HV_FALL = `HR_T_HV_FALL,
    parameter real T_LD_RISE = `HR_T_LD_RISE,   // s, out_hv to OUT through the level-down
    parameter real T_LD_FALL = `HR_T_LD_FALL,

    // ENABLE, POWER AND TEST LOOP
    parameter real T_ENABLE = `HR_T_ENABLE,     // s, EN rising to OUT valid
    parameter real VDD_UP   = 2.7,              // V, 90 % of the lowest rated VDD
    parameter real VDDL_UP  = 0.97,             // V, 90 % of the lowest rated VDDL
    parameter real K_LOOP   = 0.015,            // hr_tmloop divider, 510 Ohm tap over 33.2 kOhm

    parameter real DT = 0.01                    // ns, integration step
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

    localparam integer GRID = 17;
    localparam integer LOAD_POINTS = 41;
    localparam real STEP_S = DT * 1e-9;

    // TABLES
    real gm_table [0:GRID-1] = `HR_GM;              // S, both pairs with the equalizer
    real tail_table [0:GRID-1] = `HR_ITAIL;         // A, In + Ip
    real fold_delay_table [0:GRID-1] = `HR_T_FOLD;  // s, fold current at vo
    real load_table [0:LOAD_POINTS-1] = `HR_LOAD_I; // A, into vo to hold it at each level

    localparam integer GM = 0, ITAIL = 1, T_FOLD = 2;

    function automatic real grid_point(input integer which, input integer k);
        case (which)
            GM:      return gm_table[k];
            ITAIL:   return tail_table[k];
            default: return fold_delay_table[k];
        endcase
    endfunction

    // Linear between points, held at the end points outside the table.
    function automatic real at_vcm(input integer which, input real vcm);
        real position, share;
        integer k;
        position = (vcm - VCM_FIRST) / VCM_STEP;
        if (position <= 0.0)
            return grid_point(which, 0);
        if (position >= GRID - 1)
            return grid_point(which, GRID - 1);
        k = $rtoi(position);
        share = position - k;
        return grid_point(which, k) * (1.0 - share) + grid_point(which, k + 1) * share;
    endfunction

    // Load current and its slope at a vo level, extended past the table by its end segments.
    function automatic integer load_segment(input real level);
        integer k;
        k = $floor((level - LOAD_FIRST) / LOAD_STEP);
        if (k < 0)
            return 0;
        if (k > LOAD_POINTS - 2)
            return LOAD_POINTS - 2;
        return k;
    endfunction

    function automatic real load_slope(input real level);
        integer k;
        k = load_segment(level);
        return (load_table[k + 1] - load_table[k]) / LOAD_STEP;
    endfunction

    function automatic real load_current(input real level);
        integer k;
        k = load_segment(level);
        return load_table[k] + load_slope(level) * (level - (LOAD_FIRST + k * LOAD_STEP));
    endfunction

    // The tails bound the current that the pairs can steer into the fold.
    function automatic real steered(input real vid, input real vcm);
        real gm, limit;
        gm = at_vcm(GM, vcm);
        limit = at_vcm(ITAIL, vcm);
        return limit * $tanh(gm * vid / limit);
    endfunction

    function automatic bit unknown_real(input real value);
        return value != value || value - value != 0.0;
    endfunction

    // STATE
    real vg = 0.0;          // V, differential voltage at the pair gates
    real fold = 0.0;        // A, current reaching vo
    real vov = LOAD_FIRST;  // V, vo above the first inverter's threshold
    real inverter = -U_RISE; // V, first inverter's output referred to vo
    logic decision = 1'b0;  // first inverter past its threshold
    logic out_hv = 1'b0;
    logic out_core = 1'b0;
    real hv_due = 0.0;      // ns, latest scheduled out_hv edge
    real out_due = 0.0;     // ns, latest scheduled OUT edge

    // POWER, ENABLE AND UNKNOWNS
    wire supplies_up = vdd >= VDD_UP && vddl >= VDDL_UP;
    wire supplies_unknown = unknown_real(vdd) || unknown_real(vddl);
    wire control_unknown = $isunknown(en) || $isunknown(tm);
    wire input_unknown = unknown_real(inn) || (tm !== 1'b1 && unknown_real(inp));
    wire loop_on = tm === 1'b1;

    integer generation = 0;  // moves on at every reset, so edges scheduled before are dropped
    integer enabling = 0;    // moves on at every change of power or EN
    logic ready = 1'b0;      // enable time passed since EN and the supplies came up
    wire powered = en === 1'b1 && supplies_up && !supplies_unknown;
    wire running = powered && ready && !control_unknown && !input_unknown;

    always @(powered) begin
        enabling = enabling + 1;
        ready = 1'b0;
        if (powered) begin
            wait_enable(enabling);
            if ($abs(vdd - VDD_SET) > 0.05 || $abs(vddl - VDDL_SET) > 0.05)
                $display("homrail: supplies %.3f V and %.3f V, parameters characterised at %.3f V and %.3f V",
                         vdd, vddl, VDD_SET, VDDL_SET);
        end
    end

    task automatic wait_enable(input integer sent);
        fork
            begin
                #(1e9 * T_ENABLE);
                if (sent == enabling)
                    ready = 1'b1;
            end
        join_none
    endtask

    always @(running)
        if (!running) begin
            generation = generation + 1;
            rest();
        end

    // EN low holds OUT low whatever else is unknown, as the gate on the EN pin does.
    always @*
        if (supplies_unknown)
            out = 1'bx;
        else if (!supplies_up || en === 1'b0)
            out = 1'b0;
        else if (control_unknown || input_unknown)
            out = 1'bx;
        else
            out = ready && out_core;

    // Every state at the level that EN low leaves, OUT low.
    task automatic rest;
        vg = loop_on ? K_LOOP * vdd : inp - inn;
        fold = 0.0;
        vov = LOAD_FIRST;
        inverter = -U_RISE;
        decision = 1'b0;
        out_hv = 1'b0;
        out_core = 1'b0;
        hv_due = $realtime;
        out_due = $realtime;
    endtask

    // ONE STEP
    // The fold node is integrated backward, with the load linearised at the present level,
    // because the clamps' slope would make a forward step unstable at DT.
    task automatic advance(output bit moved);
        real vid, vcm, target, tau, slope, delta, last_vg, last_fold, last_vov, last_inverter;

        last_vg = vg;
        last_fold = fold;
        last_vov = vov;
        last_inverter = inverter;

        // input network
        if (loop_on) begin
            vid = out_hv ? -K_LOOP * vdd : K_LOOP * vdd;
            vcm = inn;
        end else begin
            vid = inp - inn;
            vcm = 0.5 * (inp + inn);
        end
        vg = vid + (vg - vid) * $exp(-STEP_S / TAU_IN);

        // fold current
        target = steered(vg - VOS, vcm);
        fold = target + (fold - target) * $exp(-STEP_S / at_vcm(T_FOLD, vcm));

        // fold node
        slope = load_slope(vov);
        delta = STEP_S * (fold - load_current(vov)) / (C_FOLD + STEP_S * slope);
        vov = vov + delta;

        // first inverter
        tau = inverter < 0.0 ? TAU_RISE : TAU_FALL;
        inverter = vov + (inverter - vov) * $exp(-STEP_S / tau);
        if (inverter < -U_RISE)
            inverter = -U_RISE;
        if (inverter > U_FALL)
            inverter = U_FALL;

        moved = $abs(vg - last_vg) > 1e-7 || $abs(fold - last_fold) > 1e-11
             || $abs(vov - last_vov) > 1e-7 || $abs(inverter - last_inverter) > 1e-7;
    endtask

    // OUTPUT PATH
    // Transport delays, each edge no earlier than the one before it, so that a short pulse
    // passes in order even where the rising and falling delays differ.
    always @(decision) begin : to_hv
        real at;
        at = $realtime + 1e9 * (decision ? T_HV_RISE : T_HV_FALL);
        if (at < hv_due)
            at = hv_due;
        hv_due = at;
        send_hv(generation, decision, at);
    end

    task automatic send_hv(input integer sent, input logic level, input real at);
        fork
            begin
                #(at - $realtime);
                if (sent == generation) begin
                    out_hv = level;
                    send_out(sent, level);
                end
            end
        join_none
    endtask

    task automatic send_out(input integer sent, input logic level);
        real at;
        at = $realtime + 1e9 * (level ? T_LD_RISE : T_LD_FALL);
        if (at < out_due)
            at = out_due;
        out_due = at;
        fork
            begin
                #(at - $realtime);
                if (sent == generation)
                    out_core = level;
            end
        join_none
    endtask

    // INTEGRATION
    // Runs at DT while anything moves, and sleeps once every state has settled.
    logic changed = 1'b0;

    always @(inp, inn, vdd, vddl, en, tm, out_hv, running)
        changed = 1'b1;

    initial begin : integrate
        bit moved;
        integer quiet;
        forever begin
            wait (changed);
            quiet = 0;
            while (changed || quiet < 3) begin
                changed = 1'b0;
                #(DT);
                if (running) begin
                    advance(moved);
                    if (inverter > 0.0 && !decision)
                        decision = 1'b1;
                    else if (inverter < 0.0 && decision)
                        decision = 1'b0;
                end else begin
                    moved = 1'b0;
                end
                quiet = moved ? 0 : quiet + 1;
            end
        end
    end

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
