// THEDRA real-number model
`timescale 1ns/1ps

module thedra_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code,
    output logic       ready,
    output real        vout
);

    localparam real DT_NS = 5.0;

    // Parameters, nominal until a file from the block runs replaces them
    real i_unit [0:8][0:255];   // unit currents of each bit (A)
    real i_dummy;               // out line's cascode dummy unit (A)
    real i_half;                // half-step source, 1/8 unit (A)
    real i_segment;             // segment and its cascode dummy into the sink mirror (A)
    real gain [0:63];           // sink output over input current at each trim code
    real r_t;                   // output path transimpedance (V/A)
    real v_zero;                // output with no current into SUM (V)
    real i_offset;              // current into SUM at which the calibration decision flips (A)
    real slew_rise, slew_fall;  // output slew rates (V/s)
    real tau;                   // settling time constant after the slew (s)

    real i_bit [0:8];

    // Controller, as on the transistors
    logic [8:0] bits;
    logic [5:0] trim;
    logic       hs, msb, fs, ci, cmpclk, comp;

    thedra_ctrl ctrl (
        .clk, .rst_n, .code, .comp, .bits, .hs, .msb, .trim, .fs, .ci, .cmpclk, .ready
    );

    // Nominal values
    task automatic set_nominal();
        for (int b = 0; b < 9; b++)
            for (int j = 0; j < 256; j++)
                i_unit[b][j] = (j < (1 << b)) ? 100e-9 : 0.0;
        i_dummy   = 100e-9;
        i_half    = 12.5e-9;
        i_segment = 513 * 100e-9;
        for (int t = 0; t < 64; t++)
            gain[t] = (504.0 + 0.25 * t) / 513.0;
        r_t       = 20e3;
        v_zero    = 1.65;
        i_offset  = 0.0;
        slew_rise = 2e6;
        slew_fall = 2e6;
        tau       = 200e-9;
    endtask

    // Read "name value" lines, and "i_unit bit index value" for the units. The count alone
    // would pass a repeated line in place of a missing one, so every value is marked as read.
    task automatic load(input string path);
        int    fd, count, b, j, slot;
        string name;
        real   value;
        bit    unit_read [0:8][0:255];
        bit    gain_read [0:63];
        bit    named_read [0:8];

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "thedra_model: cannot open %s", path);
        count = 0;
        while ($fscanf(fd, "%s", name) == 1) begin
            if (name == "i_unit") begin
                if ($fscanf(fd, "%d %d %g", b, j, value) != 3 || b < 0 || b > 8 || j < 0 || j >= (1 << b))
                    $fatal(1, "thedra_model: bad unit line in %s", path);
                if (unit_read[b][j])
                    $fatal(1, "thedra_model: i_unit %0d %0d twice in %s", b, j, path);
                unit_read[b][j] = 1'b1;
                i_unit[b][j] = value;
            end else if (name == "gain") begin
                if ($fscanf(fd, "%d %g", j, value) != 2 || j < 0 || j > 63)
                    $fatal(1, "thedra_model: bad gain line in %s", path);
                if (gain_read[j])
                    $fatal(1, "thedra_model: gain %0d twice in %s", j, path);
                gain_read[j] = 1'b1;
                gain[j] = value;
            end else begin
                if ($fscanf(fd, "%g", value) != 1)
                    $fatal(1, "thedra_model: no value for %s in %s", name, path);
                // Icarus compares strings in a case statement by width, so names go through if
                if (name == "i_dummy")        begin i_dummy = value;   slot = 0; end
                else if (name == "i_half")    begin i_half = value;    slot = 1; end
                else if (name == "i_segment") begin i_segment = value; slot = 2; end
                else if (name == "r_t")       begin r_t = value;       slot = 3; end
                else if (name == "v_zero")    begin v_zero = value;    slot = 4; end
                else if (name == "i_offset")  begin i_offset = value;  slot = 5; end
                else if (name == "slew_rise") begin slew_rise = value; slot = 6; end
                else if (name == "slew_fall") begin slew_fall = value; slot = 7; end
                else if (name == "tau")       begin tau = value;       slot = 8; end
                else $fatal(1, "thedra_model: unknown parameter %s in %s", name, path);
                if (named_read[slot])
                    $fatal(1, "thedra_model: %s twice in %s", name, path);
                named_read[slot] = 1'b1;
            end
            count++;
        end
        $fclose(fd);
        if (count != 511 + 64 + 9)
            $fatal(1, "thedra_model: %s holds %0d values, %0d expected", path, count, 511 + 64 + 9);
    endtask

    // Bit currents: the sum of each bit's units
    task automatic sum_bits();
        for (int b = 0; b < 9; b++) begin
            i_bit[b] = 0.0;
            for (int j = 0; j < (1 << b); j++)
                i_bit[b] += i_unit[b][j];
        end
    endtask

    string params;

    initial begin
        set_nominal();
        if ($value$plusargs("params=%s", params))
            load(params);
        sum_bits();
    end

    // Current into SUM: the out line carries the bits that are off, the dummy unit and the
    // half step, and the sink takes the mirrored segment when MSB is set
    function automatic real i_sum();
        real i_line;

        i_line = i_dummy + (hs ? i_half : 0.0);
        for (int b = 0; b < 9; b++)
            if (!bits[b])
                i_line += i_bit[b];
        return i_line - (msb ? gain[trim] * i_segment : 0.0);
    endfunction

    // Comparator: SUM integrates on C_int while the feedback is open, and the strobe reads OUTA
    // above VREF when SUM has fallen. The block run gives the current at which that decision
    // flips at the controller's timing, with switch charge, amplifier and comparator in it.
    always @(posedge cmpclk)
        comp <= (i_sum() < i_offset);

    initial comp = 1'b0;

    // Output: a slew limit, then the amplifier's time constant; OUT holds while the feedback is open
    real v_target, v_step;

    initial begin
        #0.001 vout = v_zero - r_t * i_sum();
        forever begin
            #(DT_NS);
            if (fs) begin
                v_target = v_zero - r_t * i_sum();
                v_step   = (v_target - vout) * (1.0 - $exp(-DT_NS * 1e-9 / tau));
                if (v_step > slew_rise * DT_NS * 1e-9)
                    v_step = slew_rise * DT_NS * 1e-9;
                if (v_step < -slew_fall * DT_NS * 1e-9)
                    v_step = -slew_fall * DT_NS * 1e-9;
                vout += v_step;
            end
        end
    end

endmodule
