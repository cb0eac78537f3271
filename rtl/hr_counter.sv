// Test-loop period counter: counts OUT rising edges in a 32-cycle CLK window.
//
// Rates it is built for: CLK from 5 to 50 MHz, and the test loop from 75 to 375 MHz (60 to
// 300 edges in 0.8 us). At 5 MHz the window lasts 6.4 us and the fastest loop gives about
// 2,400 edges, so COUNT is 12 bits wide. The flow is to constrain OUT at 2.5 ns (400 MHz),
// above the fastest loop, and the counter's bench is to check the lowest rated CLK with the
// fastest loop.
module hr_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        meas,
    input  logic        out,
    output logic [11:0] count,
    output logic        ovf,
    output logic        done
);

    // CLK DOMAIN
    logic [2:0] meas_sync;
    logic       clear;          // one CLK cycle, clears the OUT domain
    logic       window;
    logic [4:0] window_cycles;
    logic [1:0] back_sync;      // window flag returned from the OUT domain
    logic       back_seen;
    logic [2:0] wait_cycles;
    logic       waiting;
    logic       hold;           // keeps the OUT domain's window flag clear once DONE is up
    logic [1:0] window_sync;    // OUT domain
    logic       window_out;

    wire meas_rise = meas_sync[1] & ~meas_sync[2];
    wire back = back_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meas_sync     <= '0;
            clear         <= 1'b0;
            window        <= 1'b0;
            window_cycles <= '0;
            back_sync     <= '0;
            back_seen     <= 1'b0;
            wait_cycles   <= '0;
            waiting       <= 1'b0;
            hold          <= 1'b0;
            done          <= 1'b0;
        end else begin
            meas_sync <= {meas_sync[1:0], meas};
            back_sync <= {back_sync[0], window_out};
            clear     <= meas_rise;

            if (meas_rise) begin
                window        <= 1'b0;
                waiting       <= 1'b0;
                back_seen     <= 1'b0;
                done          <= 1'b0;
            end else if (clear) begin
                window        <= 1'b1;
                window_cycles <= '0;
                hold          <= 1'b0;
            end else if (window) begin
                window_cycles <= window_cycles + 5'd1;
                if (back)
                    back_seen <= 1'b1;
                if (window_cycles == 5'd31) begin
                    window      <= 1'b0;
                    waiting     <= 1'b1;
                    wait_cycles <= '0;
                end
            end else if (waiting) begin
                wait_cycles <= wait_cycles + 3'd1;
                if (back)
                    back_seen <= 1'b1;
                // Once the flag has come back, DONE waits for it to fall, however slow OUT is.
                // A dead loop never returns it, so give up after four cycles, and hold the
                // OUT domain's flag clear so that a late OUT edge cannot count after DONE.
                if (back_seen ? !back : (!back && wait_cycles == 3'd3)) begin
                    waiting <= 1'b0;
                    done    <= 1'b1;
                    hold    <= 1'b1;
                end
            end
        end
    end

    // OUT DOMAIN
    // The clear comes from a flip-flop, so it is glitch-free as an asynchronous reset.
    wire out_rst_n = rst_n & ~clear;

    // HOLD falls on the same CLK edge as CLEAR, so this reset is glitch-free too.
    wire window_rst_n = out_rst_n & ~hold;

    always_ff @(posedge out or negedge window_rst_n) begin
        if (!window_rst_n)
            window_sync <= '0;
        else
            window_sync <= {window_sync[0], window};
    end

    assign window_out = window_sync[1];

    // COUNTER
    always_ff @(posedge out or negedge out_rst_n) begin
        if (!out_rst_n) begin
            count <= '0;
            ovf   <= 1'b0;
        end else if (window_out) begin
            if (count == 12'hfff)
                ovf <= 1'b1;
            else
                count <= count + 12'd1;
        end
    end

endmodule
