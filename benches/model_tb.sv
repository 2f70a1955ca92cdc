// THEDRA model sweep
`timescale 1ns/1ps

module model_tb;

    localparam time PERIOD      = 1000;
    localparam int  READY_LIMIT = 100;
    localparam int  HOLD_CYCLES = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [9:0] code = 10'd0;
    logic       ready;
    real        vout;

    thedra_model dut (.clk, .rst_n, .code, .ready, .vout);

    always #(PERIOD / 2) clk = ~clk;

    string table_path, info_path, codes_path;
    int    table_file, info_file, codes_file, cycles, value;

    // Hold a code for a few cycles and write the settled output
    task automatic write_code(input int next);
        @(negedge clk);
        code = 10'(next);
        repeat (HOLD_CYCLES) @(posedge clk);
        #(PERIOD / 2 - 1);
        $fdisplay(table_file, "%0d %.9e", next, vout);
    endtask

    initial begin
        if (!$value$plusargs("table=%s", table_path) || !$value$plusargs("info=%s", info_path))
            $fatal(1, "model_tb: +table= and +info= are required");
        table_file = $fopen(table_path, "w");
        info_file = $fopen(info_path, "w");
        if (table_file == 0 || info_file == 0)
            $fatal(1, "model_tb: cannot write %s or %s", table_path, info_path);

        // Hold reset: the untrimmed macro follows CODE at trim 32
        if ($value$plusargs("codes=%s", codes_path)) begin
            codes_file = $fopen(codes_path, "r");
            if (codes_file == 0)
                $fatal(1, "model_tb: cannot open %s", codes_path);
            while ($fscanf(codes_file, "%d", value) == 1)
                write_code(value);
            $fclose(codes_file);
            $fclose(table_file);
            $fclose(info_file);
            $finish;
        end

        // Carry before calibration
        code = 10'd511;
        repeat (10) @(posedge clk);
        $fdisplay(info_file, "raw_511 %.9e", vout);
        code = 10'd512;
        repeat (10) @(posedge clk);
        $fdisplay(info_file, "raw_512 %.9e", vout);

        // Calibrate
        @(negedge clk);
        rst_n = 1'b1;
        cycles = 0;
        while (!ready) begin
            @(posedge clk);
            cycles++;
            if (cycles > READY_LIMIT)
                $fatal(1, "model_tb: READY did not rise within %0d cycles", READY_LIMIT);
        end
        $fdisplay(info_file, "ready_cycles %0d", cycles);
        $fdisplay(info_file, "trim %0d", dut.trim);

        // Every code after calibration
        for (int next = 0; next < 1024; next++)
            write_code(next);
        $fclose(table_file);
        $fclose(info_file);
        $finish;
    end

endmodule
