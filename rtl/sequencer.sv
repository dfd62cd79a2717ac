// Conversion sequencer and ones counter of the temperature sensor.
`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        bs,          // comparator decision, already in the loop's sense
    input  logic [1:0]  len,         // 0: 128, 1: 256, 2: 1024, 3: 4096 cycles
    output logic        en,
    output logic        run,
    output logic        chop,
    output logic        int_rst,
    output logic        done,
    output logic [11:0] result
);

    localparam int WAKE_CYCLES  = 20;
    localparam int RESET_CYCLES = 2;

    typedef enum logic [2:0] {IDLE, WAKE, RESET, CONVERT, DONE} state_t;

    state_t      state, next_state;
    logic [12:0] cycle, next_cycle;
    logic [12:0] length;
    logic [11:0] count;
    logic [1:0]  mode;

    always_comb begin
        case (mode)
            2'd0:    length = 13'd128;
            2'd1:    length = 13'd256;
            2'd2:    length = 13'd1024;
            default: length = 13'd4096;
        endcase
    end

    // STATE MACHINE
    always_comb begin
        next_state = state;
        next_cycle = cycle;
        case (state)
            IDLE, DONE: if (start) begin
                next_state = WAKE;
                next_cycle = '0;
            end
            WAKE: if (cycle == WAKE_CYCLES - 1) begin
                next_state = RESET;
                next_cycle = '0;
            end else begin
                next_cycle = cycle + 13'd1;
            end
            RESET: if (cycle == RESET_CYCLES - 1) begin
                next_state = CONVERT;
                next_cycle = '0;
            end else begin
                next_cycle = cycle + 13'd1;
            end
            CONVERT: if (cycle == length - 13'd1) begin
                next_state = DONE;
                next_cycle = '0;
            end else begin
                next_cycle = cycle + 13'd1;
            end
            default: next_state = IDLE;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            cycle <= '0;
            mode  <= 2'd2;
        end else begin
            state <= next_state;
            cycle <= next_cycle;
            if ((state == IDLE || state == DONE) && start)
                mode <= len;
        end
    end

    // OUTPUTS
    // Registered, so that a change of state never glitches en or int_rst.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en      <= 1'b0;
            run     <= 1'b0;
            int_rst <= 1'b0;
            chop    <= 1'b0;
            done    <= 1'b0;
        end else begin
            en      <= next_state == WAKE || next_state == RESET || next_state == CONVERT;
            run     <= next_state == CONVERT;
            int_rst <= next_state == RESET;
            chop    <= next_state == CONVERT && next_cycle >= (length >> 1);
            done    <= next_state == DONE;
        end
    end

    // ONES COUNT
    // bs is sampled on the falling edge, half a cycle after the comparator decided.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
        end else if (state == RESET) begin
            count <= '0;
        end else if (run && bs && count != 12'hfff) begin
            count <= count + 12'd1;
        end
    end

    assign result = (mode == 2'd2 && count > 12'd1023) ? 12'd1023 : count;

endmodule
