`timescale 1ns/1ps

// rm_ctrl under ngspice d_cosim, with the decision record that stands in for the NVM
module column_cosim #(
    parameter int SETTLE_CYCLES = 64
) (
    // Keep one input and one output vector. d_cosim maps the deck's nodes to bits by position,
    // the first node being the MSB, and Verilator would reorder separate ports.
    input  wire [4:0]  bench,
    output wire [22:0] macro
);

    wire        clk       = bench[4];
    wire        rst_n     = bench[3];
    wire        start     = bench[2];
    wire        range_sel = bench[1];
    wire        dout      = bench[0];

    wire [15:0] wl_en;
    wire [0:0]  csel_n;
    wire        pre_n;
    wire        sae;
    wire        p_th;
    wire        n_th;
    wire        range;
    wire        done;
    wire        defect;

    wire        nvm_we;
    wire [7:0]  nvm_addr;
    wire        nvm_mask;
    wire        nvm_value;
    wire        key_valid;
    wire [7:0]  key_addr;
    wire        key_bit;
    wire        decision_valid;
    wire [7:0]  decision_addr;
    wire [1:0]  decision_threshold;
    wire        decision_bit;

    assign macro = {wl_en, csel_n, pre_n, sae, p_th, n_th, range, done};

    // The deck holds one transistor column, so the controller steps 16 cells with defect bounds
    // for 16. The defect flag is left out of the record.
    rm_ctrl #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .ROWS         (16),
        .COLUMNS      (1)
    ) control (
        .clk                (clk),
        .rst_n              (rst_n),
        .start              (start),
        .range_sel          (range_sel),
        .dout               (dout),
        .pass_min           (9'd1),
        .pass_max           (9'd15),
        .wl_en              (wl_en),
        .csel_n             (csel_n),
        .pre_n              (pre_n),
        .sae                (sae),
        .p_th               (p_th),
        .n_th               (n_th),
        .range              (range),
        .nvm_we             (nvm_we),
        .nvm_addr           (nvm_addr),
        .nvm_mask           (nvm_mask),
        .nvm_value          (nvm_value),
        .key_valid          (key_valid),
        .key_addr           (key_addr),
        .key_bit            (key_bit),
        .decision_valid     (decision_valid),
        .decision_addr      (decision_addr),
        .decision_threshold (decision_threshold),
        .decision_bit       (decision_bit),
        .done               (done),
        .defect             (defect)
    );

    // decision record
    integer record;
    reg     done_seen;

    initial begin
        record    = $fopen("column_record.txt", "w");
        done_seen = 1'b0;
    end

    // Times are those of the clock edge that sees the strobe, two cycles after DOUT was sampled.
    // Enrol, mark, read and done share one block so lines at the same time keep this order.
    always @(posedge clk) begin
        if (decision_valid && decision_threshold == 2'b01) begin
            $fdisplay(record, "%0d enrol %0d p %0d", $time, decision_addr, decision_bit);
        end
        if (decision_valid && decision_threshold == 2'b10) begin
            $fdisplay(record, "%0d enrol %0d n %0d", $time, decision_addr, decision_bit);
        end
        if (nvm_we) begin
            $fdisplay(record, "%0d mark %0d %0d %0d", $time, nvm_addr, nvm_mask, nvm_value);
        end
        if (key_valid) begin
            $fdisplay(record, "%0d read %0d %0d", $time, key_addr, key_bit);
        end
        if (done && !done_seen) begin
            $fdisplay(record, "%0d done", $time);
        end
        done_seen <= done;
        $fflush(record);
    end

endmodule
