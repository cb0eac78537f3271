// Reset test: every counter output must be known after RST_N, whatever the other inputs do.
`timescale 1ns / 1ps
module reset_tb;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic        meas = 1'bx;
    logic        out = 1'bx;
    wire  [11:0] count;
    wire         ovf;
    wire         done;
    integer      unknown_outputs = 0;

    hr_counter dut (.clk(clk), .rst_n(rst_n), .meas(meas), .out(out),
                    .count(count), .ovf(ovf), .done(done));

    function automatic integer unknown_bits(input logic [13:0] value);
        integer n = 0;
        for (int i = 0; i < 14; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                n++;
        return n;
    endfunction

    // CLOCKS, STARTING FROM X
    initial begin
        #3;
        forever begin
            clk = 1'b0; #12.5;
            clk = 1'b1; #12.5;
        end
    end

    initial begin
        #7;
        forever begin
            out = 1'b0; #1.3;
            out = 1'b1; #1.3;
        end
    end

    initial begin
        // reset with MEAS unknown, then toggling
        #20  rst_n = 1'b0;
        #100 meas = 1'b1;
        #37  meas = 1'b0;
        #41  meas = 1'b1;
        #50;
        unknown_outputs = unknown_bits({count, ovf, done});

        // release with MEAS idle, outputs must stay known
        meas = 1'b0;
        #100 rst_n = 1'b1;
        #300;
        if (unknown_bits({count, ovf, done}) > unknown_outputs)
            unknown_outputs = unknown_bits({count, ovf, done});

        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs > 0)
            $fatal(1, "outputs unknown after reset: count=%b ovf=%b done=%b", count, ovf, done);
        $finish;
    end

endmodule
