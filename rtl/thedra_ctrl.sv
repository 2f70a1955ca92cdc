// THEDRA calibration controller
`timescale 1ns/1ps

module thedra_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code,
    input  logic       comp,
    output logic [8:0] bits,
    output logic       hs,
    output logic       msb,
    output logic [5:0] trim,
    output logic       fs,
    output logic       ci,
    output logic       cmpclk,
    output logic       ready
);

    localparam int unsigned WAIT_CYCLES   = 20;
    localparam int unsigned SETTLE_CYCLES = 6;
    localparam logic [5:0]  TRIM_MID      = 6'b100000;

    typedef enum logic [1:0] {WAIT, TRIAL, SETTLE, DONE} state_t;

    state_t     state, state_next;
    logic [4:0] timer, timer_next;
    logic [5:0] mask, mask_next;
    logic [5:0] trim_next;
    logic       fs_next, hs_next, ci_next, cmpclk_next, ready_next;

    // next state
    always_comb begin
        state_next  = state;
        timer_next  = timer + 5'd1;
        mask_next   = mask;
        trim_next   = trim;
        fs_next     = fs;
        hs_next     = hs;
        ci_next     = ci;
        cmpclk_next = cmpclk;
        ready_next  = ready;

        case (state)
            WAIT: begin
                if (timer == 5'(WAIT_CYCLES - 1)) begin
                    state_next = TRIAL;
                    timer_next = '0;
                    mask_next  = TRIM_MID;
                    trim_next  = TRIM_MID;
                    ci_next    = 1'b1;
                end
            end

            TRIAL: begin
                case (timer)
                    5'd2: begin
                        fs_next = 1'b0;
                        hs_next = 1'b1;
                    end
                    5'd4: cmpclk_next = 1'b1;
                    5'd5: begin
                        fs_next     = 1'b1;
                        hs_next     = 1'b0;
                        cmpclk_next = 1'b0;
                        timer_next  = '0;
                        mask_next   = mask >> 1;
                        trim_next   = (comp ? trim & ~mask : trim) | (mask >> 1);
                        if (mask == 6'b000001) begin
                            state_next = SETTLE;
                            ci_next    = 1'b0;
                        end
                    end
                    default: ;
                endcase
            end

            SETTLE: begin
                if (timer == 5'(SETTLE_CYCLES - 1)) begin
                    state_next = DONE;
                    ready_next = 1'b1;
                end
            end

            DONE: timer_next = timer;

            default: state_next = WAIT;
        endcase
    end

    // state and controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= WAIT;
            timer  <= '0;
            mask   <= '0;
            trim   <= TRIM_MID;
            fs     <= 1'b1;
            hs     <= 1'b0;
            ci     <= 1'b0;
            cmpclk <= 1'b0;
            ready  <= 1'b0;
        end else begin
            state  <= state_next;
            timer  <= timer_next;
            mask   <= mask_next;
            trim   <= trim_next;
            fs     <= fs_next;
            hs     <= hs_next;
            ci     <= ci_next;
            cmpclk <= cmpclk_next;
            ready  <= ready_next;
        end
    end

    // register the code
    logic [9:0] code_q;

    always_ff @(posedge clk) begin
        if (ci_next)
            code_q <= 10'b10_0000_0000;
        else
            code_q <= code;
    end

    // In reset CODE passes straight to the switches, so they are defined before the first clock
    // and the untrimmed macro follows CODE without one. The register keeps loading meanwhile, so
    // it holds CODE when RST_N rises, and ci_next forces code 512 in step with ci.
    assign {msb, bits} = rst_n ? code_q : code;

endmodule
