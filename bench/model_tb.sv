// Delay bench's steps on the real-number model at the three common modes.
`timescale 1ns / 1ps

module model_tb;

    real vdd = 3.3, vddl = 1.2, vss = 0.0;
    real inp = 0.0, inn = 0.0, ibias = 10e-6;
    logic en = 1'b0, tm = 1'b0, clk = 1'b0, rst_n = 1'b0, meas = 1'b0;
    wire out, ovf, done;
    wire [11:0] count;

    homrail dut (.*);

    // OUT EDGES
    always @(out)
        $display("edge %.4f %0d", $realtime, out);

    // One step: the differential input becomes vid about vcm, and the bench reads the OUT edge
    // of the expected level after it.
    task automatic apply(input string name, input real vcm, input real vid, input integer level);
        inp = vcm + 0.5 * vid;
        inn = vcm - 0.5 * vid;
        if (level >= 0)
            $display("step %s %.4f %0d", name, $realtime, level);
    endtask

    task automatic common_mode(input string name, input real vcm);
        apply(name, vcm, -0.1, -1);
        #150;
        apply(name, vcm, 0.02, 1);
        #100;
        apply(name, vcm, 0.1, -1);
        #100;
        apply(name, vcm, -0.02, 0);
        #100;
    endtask

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vddl=%f", vddl)) begin
            $display("error: +vdd= and +vddl= are required");
            $finish;
        end

        // ENABLE
        inp = 0.5 * vdd - 0.05;
        inn = 0.5 * vdd + 0.05;
        #100 en = 1'b1;
        #1000;

        // STEPS
        common_mode("lo", 0.1);
        common_mode("mid", 0.5 * vdd);
        common_mode("hi", vdd - 0.1);
        $display("end %.4f", $realtime);
        $finish;
    end

endmodule
