`timescale 1ns/1ps

// Enrolment and read-back sequencer for one rhombus-mark column.
// After start we hold the column in precharge for SETTLE_CYCLES clocks so the bias can settle, with
// row 0 and the p threshold selected for its last SWITCH_CYCLES. We then read every cell with the p
// threshold, select the n threshold and wait SWITCH_CYCLES in precharge, read every cell with the n
// threshold and write the NVM a mask bit (set when the two reads agree) with the p read as the
// value. After one more wait with no threshold we read every cell once more, report each bit on the
// key port, raise done and park in precharge.
//
// The threshold select changes only between passes, never between two reads: a source that is
// switched on needs its cascode gate and mirror drain to settle, which takes about 150 ns at ss,
// 1.08 V, -20 C, far longer than one precharge.

module rm_ctrl #(
    parameter int SETTLE_CYCLES = 64,
    parameter int SWITCH_CYCLES = 40,
    parameter int CELLS         = 16,
    parameter int COLUMNS       = 1
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               range_sel,
    input  logic               dout,

    // column macro
    output logic [15:0]        wl_en,
    output logic [COLUMNS-1:0] csel_n,
    output logic               pre_n,
    output logic               sae,
    output logic               p_th,
    output logic               n_th,
    output logic               range,

    // NVM write port
    output logic               nvm_we,
    output logic [7:0]         nvm_addr,
    output logic               nvm_mask,
    output logic               nvm_value,

    // key read-back
    output logic               key_valid,
    output logic [7:0]         key_addr,
    output logic               key_bit,

    // test and observation, one strobe per decision
    output logic               decision_valid,
    output logic [7:0]         decision_addr,
    output logic [1:0]         decision_threshold,
    output logic               decision_bit,

    output logic               done
);

    localparam int WAIT_CYCLES  = (SETTLE_CYCLES > SWITCH_CYCLES) ? SETTLE_CYCLES : SWITCH_CYCLES;
    localparam int SETTLE_WIDTH = (WAIT_CYCLES > 1) ? $clog2(WAIT_CYCLES) : 1;

    // Row 0 and the p threshold are enabled for the last WARM_CYCLES of the first wait. With no word
    // line the amplifier nodes rise towards VDD, and with the threshold selected but no row they rise
    // further on the injecting side, so the first read would start its evaluate far above the static
    // level. The sources then have as long to settle as after any other change of threshold.
    localparam int WARM_CYCLES = (SWITCH_CYCLES < SETTLE_CYCLES) ? SWITCH_CYCLES : SETTLE_CYCLES;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        ENROL,
        READBACK,
        FINISHED
    } mode_t;

    // the threshold of the pass under way, or of the pass that the wait leads to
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

    mode_t                   mode, mode_next;
    phase_t                  phase, phase_next;
    logic [7:0]              addr, addr_next;
    pass_t                   pass, pass_next;
    logic [SETTLE_WIDTH-1:0] settle_count, settle_next;
    logic                    range_hold;
    logic [CELLS-1:0]        p_bits;

    logic last_cell;
    logic reading;
    logic reading_next;
    logic selecting_next;
    logic sample;

    assign last_cell = (addr == 8'(CELLS - 1));
    assign reading   = (mode == ENROL) || (mode == READBACK);
    assign sample    = reading && (phase == LATCH);

    // sequence
    always_comb begin
        mode_next   = mode;
        phase_next  = phase;
        addr_next   = addr;
        pass_next   = pass;
        settle_next = settle_count;

        case (mode)
            IDLE: begin
                if (start) begin
                    mode_next   = SETTLE;
                    pass_next   = PASS_P;
                    settle_next = SETTLE_WIDTH'(SETTLE_CYCLES - 1);
                end
            end

            SETTLE: begin
                if (settle_count == '0) begin
                    if (pass == PASS_KEY) begin
                        mode_next = READBACK;
                    end else begin
                        mode_next = ENROL;
                    end
                    phase_next = PRECHARGE;
                    addr_next  = '0;
                end else begin
                    settle_next = settle_count - 1'b1;
                end
            end

            ENROL: begin
                phase_next = phase_t'(phase + 2'd1);
                if (phase == LATCH) begin
                    if (last_cell) begin
                        mode_next   = SETTLE;
                        if (pass == PASS_P) begin
                            pass_next = PASS_N;
                        end else begin
                            pass_next = PASS_KEY;
                        end
                        settle_next = SETTLE_WIDTH'(SWITCH_CYCLES - 1);
                        addr_next   = '0;
                    end else begin
                        addr_next = addr + 8'd1;
                    end
                end
            end

            READBACK: begin
                phase_next = phase_t'(phase + 2'd1);
                if (phase == LATCH) begin
                    if (last_cell) begin
                        mode_next = FINISHED;
                    end else begin
                        addr_next = addr + 8'd1;
                    end
                end
            end

            default: begin
                mode_next = FINISHED;
            end
        endcase
    end

    assign reading_next   = (mode_next == ENROL) || (mode_next == READBACK);
    assign selecting_next = reading_next || (mode_next == SETTLE);

    // state registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode         <= IDLE;
            phase        <= PRECHARGE;
            addr         <= '0;
            pass         <= PASS_P;
            settle_count <= '0;
            range_hold   <= 1'b0;
        end else begin
            mode         <= mode_next;
            phase        <= phase_next;
            addr         <= addr_next;
            pass         <= pass_next;
            settle_count <= settle_next;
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
            done   <= 1'b0;
        end else begin
            // The row stays on through the latch, so the cell current and the injected current
            // leave the sense amplifier together when the next read starts.
            if (reading_next) begin
                wl_en <= 16'd1 << addr_next[3:0];
            end else if (mode_next == SETTLE && (pass_next != PASS_P || settle_next < SETTLE_WIDTH'(WARM_CYCLES))) begin
                // the waits between passes keep row 0 on throughout, so the nodes stay at their level
                wl_en <= 16'd1;
            end else begin
                wl_en <= '0;
            end
            for (int column = 0; column < COLUMNS; column++) begin
                csel_n[column] <= !(selecting_next && addr_next[7:4] == 4'(column));
            end
            pre_n <= reading_next && phase_next != PRECHARGE;
            sae   <= reading_next && phase_next == LATCH;
            // selected through the wait before each pass, so the sources settle before its first read
            p_th  <= ((mode_next == SETTLE && settle_next < SETTLE_WIDTH'(WARM_CYCLES)) || mode_next == ENROL)
                     && pass_next == PASS_P;
            n_th  <= (mode_next == SETTLE || mode_next == ENROL) && pass_next == PASS_N;
            range <= range_hold;
            done  <= (mode_next == FINISHED);
        end
    end

    // decisions, sampled on the edge that ends the latch phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p_bits             <= '0;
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
            decision_valid <= sample;
            nvm_we         <= sample && (mode == ENROL) && pass == PASS_N;
            key_valid      <= sample && (mode == READBACK);

            if (sample) begin
                decision_addr      <= addr;
                decision_threshold <= {n_th, p_th};
                decision_bit       <= dout;
            end

            if (sample && mode == ENROL && pass == PASS_P) begin
                p_bits[addr] <= dout;
            end

            if (sample && mode == ENROL && pass == PASS_N) begin
                nvm_addr  <= addr;
                nvm_mask  <= (dout == p_bits[addr]);
                nvm_value <= p_bits[addr];
            end

            if (sample && mode == READBACK) begin
                key_addr <= addr;
                key_bit  <= dout;
            end
        end
    end

endmodule
