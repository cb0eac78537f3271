// Replays the transistor run's pins, supplies and EN into the real-number model.
`timescale 1ns / 1ps

module model_tb;

    real vdd = 0.0, vddl = 0.0, vss = 0.0;
    real inp = 0.0, inn = 0.0, ibias = 10e-6;
    logic en = 1'b0, tm = 1'b0, clk = 1'b0, rst_n = 1'b0, meas = 1'b0;
    wire out, ovf, done;
    wire [11:0] count;

    homrail dut (.*);

    // OUT EDGES
    always @(out)
        $display("edge %.4f %b", $realtime, out);

    // Each line holds a time in ns, VDD, VDDL, EN, INP and INN.
    initial begin : replay
        string path;
        integer file, fields, level;
        real at, supply, logic_supply, positive, negative;

        if (!$value$plusargs("pins=%s", path)) begin
            $display("error: +pins= is required");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $finish;
        end

        forever begin
            fields = $fscanf(file, "%f %f %f %d %f %f\n", at, supply, logic_supply, level, positive, negative);
            if (fields != 6)
                break;
            if (at > $realtime)
                #(at - $realtime);
            vdd = supply;
            vddl = logic_supply;
            en = level;
            inp = positive;
            inn = negative;
        end
        if (!$feof(file)) begin
            $display("error: unreadable line in %s", path);
            $finish;
        end
        $fclose(file);

        #20;
        $display("end %.4f", $realtime);
        $finish;
    end

endmodule
