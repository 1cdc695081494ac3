`timescale 1ns/1ps

// Reset test for rm_ctrl, counting unknown output bits through and after reset
module tb_rm_ctrl_reset;

    localparam int COLUMNS      = 16;
    localparam int OUTPUT_BITS  = 16 + COLUMNS + 40;
    localparam int CLOCKS_AFTER = 8;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               start;
    logic               range_sel;
    logic [COLUMNS-1:0] dout;
    logic [8:0]         pass_min;
    logic [8:0]         pass_max;

    logic [15:0]        wl_en;
    logic [COLUMNS-1:0] csel_n;
    logic               pre_n;
    logic               sae;
    logic               p_th;
    logic               n_th;
    logic               range;
    logic               nvm_we;
    logic [7:0]         nvm_addr;
    logic               nvm_mask;
    logic               nvm_value;
    logic               key_valid;
    logic [7:0]         key_addr;
    logic               key_bit;
    logic               decision_valid;
    logic [7:0]         decision_addr;
    logic [1:0]         decision_threshold;
    logic               decision_bit;
    logic               done;
    logic               defect;

    rm_ctrl #(.COLUMNS(COLUMNS)) dut (.*);

    always #2.5 clk = ~clk;

    wire [OUTPUT_BITS-1:0] outputs = {wl_en, csel_n, pre_n, sae, p_th, n_th, range, nvm_we, nvm_addr,
                                      nvm_mask, nvm_value, key_valid, key_addr, key_bit, decision_valid,
                                      decision_addr, decision_threshold, decision_bit, done, defect};

    int seed           = 5;
    int reset_unknowns = 0;
    int samples        = 0;

    // bit by bit, because a reduction over the whole vector hides which bits are unknown
    task automatic count_unknowns(input string when);
        int unknown;
        unknown = 0;
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
        end
        if (unknown != 0) $display("%0d unknown output bits %s at %0.1f ns: %b", unknown, when, $realtime, outputs);
        reset_unknowns += unknown;
        samples++;
    endtask

    task automatic inputs_unknown();
        start     = 1'bx;
        range_sel = 1'bx;
        dout      = 'x;
        pass_min  = 'x;
        pass_max  = 'x;
    endtask

    task automatic inputs_random();
        start     = 1'($random(seed));
        range_sel = 1'($random(seed));
        dout      = COLUMNS'($random(seed));
        pass_min  = 9'($random(seed));
        pass_max  = 9'($random(seed));
    endtask

    // unknown or random inputs through reset, then known random inputs on every clock after it
    task automatic reset_round(input bit random_in_reset, input string label);
        #1.2 rst_n = 1'b0;
        repeat (3) begin
            @(negedge clk);
            if (random_in_reset) inputs_random();
            else inputs_unknown();
            #1.0 count_unknowns({"in reset, ", label});
        end

        @(negedge clk);
        #1.4 inputs_random();
        rst_n = 1'b1;
        #0.1 count_unknowns({"just after reset, ", label});
        repeat (CLOCKS_AFTER) begin
            @(negedge clk);
            count_unknowns({"after a clock, ", label});
            inputs_random();
        end
    endtask

    initial begin
        // power-up with the reset line and every input unknown, so every flop starts unknown
        rst_n = 1'bx;
        inputs_unknown();
        repeat (4) @(negedge clk);
        reset_round(1'b0, "from power-up");

        // random inputs in reset, start among them
        reset_round(1'b1, "random inputs");

        // reset while running, inputs gone unknown
        start = 1'b1;
        repeat (100) @(negedge clk);
        inputs_unknown();
        repeat (2) @(negedge clk);
        reset_round(1'b0, "while running");

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
