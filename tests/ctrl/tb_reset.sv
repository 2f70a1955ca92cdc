// Controller reset test
`timescale 1ns/1ps

module tb_reset;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [9:0] code = 10'd0;
    logic       comp = 1'b0;
    logic [8:0] bits;
    logic [5:0] trim;
    logic       hs, msb, fs, ci, cmpclk, ready;
    int         unknown = 0;
    int         samples = 0;

    thedra_ctrl dut (
        .clk, .rst_n, .code, .comp, .bits, .hs, .msb, .trim, .fs, .ci, .cmpclk, .ready
    );

    always #500 clk = ~clk;

    // Count every output port that holds an X or Z bit
    task automatic sample(input string when);
        logic [20:0] outputs;
        outputs = {bits, hs, msb, trim, fs, ci, cmpclk, ready};
        samples++;
        for (int index = 0; index < 21; index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                unknown++;
                $display("unknown output bit %0d %s at %0t", index, when, $time);
            end
        end
    endtask

    initial begin
        // Power up in reset with an unknown comparator, and look before the first clock edge.
        // RST_N starts unknown and falls at once, as the pin does while the supply ramps.
        comp = 1'bx;
        code = 10'd700;
        rst_n = 1'b0;
        #1 sample("before the first clock");
        #200 sample("in reset, no clock yet");
        @(posedge clk);
        #1 sample("one clock into reset");
        repeat (3) @(posedge clk);
        #1 sample("in reset");

        // release and calibrate part way, then reset again
        rst_n = 1'b1;
        comp = 1'b0;
        repeat (40) begin
            @(posedge clk);
            #1 sample("calibrating");
            comp = ~comp;
        end
        rst_n = 1'b0;
        #1 sample("reset asserted");
        @(posedge clk);
        #1 sample("one clock after reset");

        // a second release runs to the end
        rst_n = 1'b1;
        repeat (70) begin
            @(posedge clk);
            #1 sample("second calibration");
        end
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
