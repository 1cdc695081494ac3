`timescale 1ns/1ps

// Enrolment and read-back controller for COLUMNS column macros of ROWS cells each. After a settling
// wait from start, every column in turn is read with the p threshold, then with the n threshold
// (writing its mask and value bits to the NVM), then once more with no threshold for the key port.
// When the last column is read back, done rises with the defect flag and the array parks in
// precharge until the next reset.
//
// The threshold select and the column change only between passes, and every change is followed
// by SWITCH_CYCLES in precharge with the new column, row 0 and the new threshold selected. A source
// that is switched on needs its cascode gate and mirror drain to settle, which takes about 150 ns at
// ss, 1.08 V, -20 C, and a column just selected starts with its amplifier nodes far from their level.

module rm_ctrl #(
    parameter int SETTLE_CYCLES = 64,
    parameter int SWITCH_CYCLES = 40,
    parameter int ROWS          = 16,
    parameter int COLUMNS       = 16
) (
    input  logic               clk, rst_n, start, range_sel,
    input  logic [COLUMNS-1:0] dout,
    input  logic [8:0]         pass_min, pass_max,
    output logic [15:0]        wl_en,
    output logic [COLUMNS-1:0] csel_n,
    output logic               pre_n, sae, p_th, n_th, range,
    output logic               nvm_we,
    output logic [7:0]         nvm_addr,
    output logic               nvm_mask, nvm_value,
    output logic               key_valid,
    output logic [7:0]         key_addr,
    output logic               key_bit,
    output logic               decision_valid,
    output logic [7:0]         decision_addr,
    output logic [1:0]         decision_threshold,
    output logic               decision_bit,
    output logic               done, defect
);

    localparam int WAIT_CYCLES  = (SETTLE_CYCLES > SWITCH_CYCLES) ? SETTLE_CYCLES : SWITCH_CYCLES;
    localparam int COUNT_WIDTH  = (WAIT_CYCLES > 1) ? $clog2(WAIT_CYCLES) : 1;
    localparam int SELECT_WIDTH = (COLUMNS > 1) ? $clog2(COLUMNS) : 1;

    // Row 0 and the p threshold come on only for the last WARM_CYCLES of the power-up wait. With no
    // word line the amplifier nodes rise towards VDD, and further on the injecting side with the
    // threshold on, so the first read would start far above the static level.
    localparam int WARM_CYCLES  = (SWITCH_CYCLES < SETTLE_CYCLES) ? SWITCH_CYCLES : SETTLE_CYCLES;

    typedef enum logic [1:0] {
        IDLE,
        WAIT,
        READ,
        FINISHED
    } mode_t;

    // the pass under way, or the one that a wait leads to
    typedef enum logic [1:0] {
        PASS_P,
        PASS_N,
        PASS_KEY
    } pass_t;

    typedef enum logic [1:0] {
        PRECHARGE,
        EVALUATE_FIRST,
        EVALUATE_SECOND,
        LATCH
    } phase_t;

    mode_t                  mode, mode_next;
    pass_t                  pass, pass_next;
    phase_t                 phase, phase_next;
    logic [3:0]             column, column_next;
    logic [3:0]             row, row_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic                   range_hold;

    logic warm_next;
    logic lines_next;
    logic selecting_next;

    // sequence
    always_comb begin
        mode_next   = mode;
        pass_next   = pass;
        phase_next  = phase;
        column_next = column;
        row_next    = row;
        count_next  = count;

        case (mode)
            IDLE: begin
                if (start) begin
                    mode_next   = WAIT;
                    pass_next   = PASS_P;
                    column_next = '0;
                    row_next    = '0;
                    count_next  = COUNT_WIDTH'(SETTLE_CYCLES - 1);
                end
            end

            WAIT: begin
                if (count == '0) begin
                    mode_next  = READ;
                    phase_next = PRECHARGE;
                    row_next   = '0;
                end else begin
                    count_next = count - 1'b1;
                end
            end

            READ: begin
                phase_next = phase_t'(phase + 2'd1);
                if (phase == LATCH) begin
                    if (row != 4'(ROWS - 1)) begin
                        row_next = row + 4'd1;
                    end else begin
                        mode_next  = WAIT;
                        row_next   = '0;
                        count_next = COUNT_WIDTH'(SWITCH_CYCLES - 1);
                        case (pass)
                            PASS_P: pass_next = PASS_N;
                            PASS_N: pass_next = PASS_KEY;
                            default: begin
                                if (column == 4'(COLUMNS - 1)) begin
                                    mode_next = FINISHED;
                                end else begin
                                    pass_next   = PASS_P;
                                    column_next = column + 4'd1;
                                end
                            end
                        endcase
                    end
                end
            end

            default: begin
                mode_next = FINISHED;
            end
        endcase
    end

    // the power-up wait is the only one with pass p on column 0
    assign warm_next = (mode_next == WAIT) &&
                       !(pass_next == PASS_P && column_next == '0 && int'(count_next) >= WARM_CYCLES);
    assign lines_next     = (mode_next == READ) || warm_next;
    assign selecting_next = (mode_next == READ) || (mode_next == WAIT);

    // state registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode       <= IDLE;
            pass       <= PASS_P;
            phase      <= PRECHARGE;
            column     <= '0;
            row        <= '0;
            count      <= '0;
            range_hold <= 1'b0;
        end else begin
            mode   <= mode_next;
            pass   <= pass_next;
            phase  <= phase_next;
            column <= column_next;
            row    <= row_next;
            count  <= count_next;
            if (mode == IDLE && start) begin
                range_hold <= range_sel;
            end
        end
    end

    // macro lines, registered from the next state so they leave the flops glitch free
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wl_en  <= '0;
            csel_n <= '1;
            pre_n  <= 1'b0;
            sae    <= 1'b0;
            p_th   <= 1'b0;
            n_th   <= 1'b0;
            range  <= 1'b0;
        end else begin
            // The row stays on through the latch, so the cell current and the injected current
            // leave the sense amplifier together when the next read starts.
            wl_en <= lines_next ? (16'd1 << row_next) : '0;
            for (int index = 0; index < COLUMNS; index++) begin
                csel_n[index] <= !(selecting_next && column_next == 4'(index));
            end
            pre_n <= (mode_next == READ) && phase_next != PRECHARGE;
            sae   <= (mode_next == READ) && phase_next == LATCH;
            p_th  <= lines_next && pass_next == PASS_P;
            n_th  <= lines_next && pass_next == PASS_N;
            range <= range_hold;
        end
    end

    // DOUT capture
    // Every DOUT goes straight into a flop with no select in front, because the loop from SAE out
    // to DOUT back in leaves little of the cycle. The read's context is held beside it and the
    // selected bit is picked one cycle later.
    logic [COLUMNS-1:0]      dout_sampled;
    logic                    captured;
    pass_t                   captured_pass;
    logic [3:0]              captured_column;
    logic [3:0]              captured_row;
    logic [1:0]              captured_threshold;
    logic                    captured_bit;

    assign captured_bit = dout_sampled[captured_column[SELECT_WIDTH-1:0]];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout_sampled       <= '0;
            captured           <= 1'b0;
            captured_pass      <= PASS_P;
            captured_column    <= '0;
            captured_row       <= '0;
            captured_threshold <= '0;
        end else begin
            dout_sampled       <= dout;
            captured           <= (mode == READ) && (phase == LATCH);
            captured_pass      <= pass;
            captured_column    <= column;
            captured_row       <= row;
            captured_threshold <= {n_th, p_th};
        end
    end

    // decisions, NVM and key ports
    logic [ROWS-1:0] p_bits;
    logic [8:0]      marked_count;
    logic            marked_one, marked_zero;
    logic            nvm_mask_next;

    assign nvm_mask_next = (captured_bit == p_bits[captured_row]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p_bits             <= '0;
            marked_count       <= '0;
            marked_one         <= 1'b0;
            marked_zero        <= 1'b0;
            decision_valid     <= 1'b0;
            decision_addr      <= '0;
            decision_threshold <= '0;
            decision_bit       <= 1'b0;
            nvm_we             <= 1'b0;
            nvm_addr           <= '0;
            nvm_mask           <= 1'b0;
            nvm_value          <= 1'b0;
            key_valid          <= 1'b0;
            key_addr           <= '0;
            key_bit            <= 1'b0;
        end else begin
            decision_valid <= captured;
            nvm_we         <= captured && captured_pass == PASS_N;
            key_valid      <= captured && captured_pass == PASS_KEY;

            if (captured) begin
                decision_addr      <= {captured_column, captured_row};
                decision_threshold <= captured_threshold;
                decision_bit       <= captured_bit;
            end

            if (captured && captured_pass == PASS_P) begin
                p_bits[captured_row] <= captured_bit;
            end

            if (captured && captured_pass == PASS_N) begin
                nvm_addr  <= {captured_column, captured_row};
                nvm_mask  <= nvm_mask_next;
                nvm_value <= p_bits[captured_row];
                if (nvm_mask_next) begin
                    marked_count <= marked_count + 9'd1;
                    if (p_bits[captured_row]) begin
                        marked_one <= 1'b1;
                    end else begin
                        marked_zero <= 1'b1;
                    end
                end
            end

            if (captured && captured_pass == PASS_KEY) begin
                key_addr <= {captured_column, captured_row};
                key_bit  <= captured_bit;
            end
        end
    end

    // done and defect
    // Both follow the state register rather than the next state, so they rise on the edge that
    // gives the last key strobe. The bounds are compared on every clock while done is high, and a
    // run with no marked cell counts as one where every marked value is the same.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done   <= 1'b0;
            defect <= 1'b0;
        end else begin
            done   <= (mode == FINISHED);
            defect <= (mode == FINISHED) &&
                      (marked_count < pass_min || marked_count > pass_max || !(marked_one && marked_zero));
        end
    end

endmodule
