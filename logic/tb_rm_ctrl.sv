`timescale 1ns/1ps

// Self-checking testbench for rm_ctrl with a behavioural column
module tb_rm_ctrl;

    localparam int SETTLE_CYCLES = 64;
    localparam int SWITCH_CYCLES = 40;
    localparam int CELLS         = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        range_sel = 1'b1;
    logic        dout = 1'b0;

    logic [15:0] wl_en;
    logic [0:0]  csel_n;
    logic        pre_n;
    logic        sae;
    logic        p_th;
    logic        n_th;
    logic        range;
    logic        nvm_we;
    logic [7:0]  nvm_addr;
    logic        nvm_mask;
    logic        nvm_value;
    logic        key_valid;
    logic [7:0]  key_addr;
    logic        key_bit;
    logic        decision_valid;
    logic [7:0]  decision_addr;
    logic [1:0]  decision_threshold;
    logic        decision_bit;
    logic        done;

    rm_ctrl #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .SWITCH_CYCLES(SWITCH_CYCLES),
        .CELLS(CELLS)
    ) dut (.*);

    always #2.5 clk = ~clk;

    // cell mismatch dV = Vth(MB) - Vth(MA) in mV, with cells on and near both thresholds
    int mismatch_mv [CELLS] = '{35, -12, 4, -28, 15, -3, 22, -40, 8, -18, 25, -6, 50, -21, 12, -9};

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic int threshold_mv(input bit high_range);
        return high_range ? 20 : 10;
    endfunction

    function automatic bit cell_answer(input int index, input bit p, input bit n, input bit high_range);
        int offset;
        offset = 0;
        if (p && !n) offset = threshold_mv(high_range);
        if (n && !p) offset = -threshold_mv(high_range);
        return mismatch_mv[index] > offset;
    endfunction

    // behavioural column, the row is taken when evaluate starts and DOUT follows the latch
    int  selected_row = -1;
    bit  answer;

    // the threshold select and range stay put through a wait before every read
    realtime select_changed = 0;

    always @(p_th or n_th or range) select_changed = $realtime;

    always @(posedge pre_n) begin
        check($realtime - select_changed >= 5.0 * SWITCH_CYCLES,
              $sformatf("threshold select steady for %0d cycles before evaluate (%0.1f ns)",
                        SWITCH_CYCLES, $realtime - select_changed));
        selected_row = -1;
        for (int row = 0; row < 16; row++) begin
            if (wl_en[row]) selected_row = row;
        end
        check($countones(wl_en) == 1, "one row enabled at evaluate");
        check(!csel_n[0], "column selected at evaluate");
        check(!(p_th && n_th), "p and n threshold not both set");
        answer = (selected_row >= 0) ? cell_answer(selected_row, p_th, n_th, range) : 1'b0;
    end

    always @(posedge sae) begin
        check(selected_row >= 0 && wl_en == 16'd1 << selected_row, "read row held through the latch");
        check(pre_n, "precharge released in latch");
        #0.3 dout = answer;
    end

    always @(negedge pre_n) begin
        #0.2 dout = 1'b0;
    end

    // no X or Z once reset has been applied
    // Icarus 13 returned 1 from $isunknown on this concatenation with no X bit in it, so we
    // test the XOR reduction instead.
    wire [55:0] observed = {wl_en, csel_n, pre_n, sae, p_th, n_th, range, nvm_we, nvm_addr, nvm_mask,
                            nvm_value, key_valid, key_addr, key_bit, decision_valid, decision_addr,
                            decision_threshold, decision_bit, done};

    always @(negedge clk) begin
        if ($time > 1) begin
            check((^observed) !== 1'bx, "outputs known");
        end
    end

    // settling count, from the edge that takes start
    int  cycles_since_start = -1;
    bit  early_activity = 1'b0;

    always @(posedge clk) begin
        if (cycles_since_start >= 0) cycles_since_start++;
        if (start && cycles_since_start < 0) cycles_since_start = 0;
    end

    always @(negedge clk) begin
        if (cycles_since_start >= 0 && cycles_since_start < SETTLE_CYCLES) begin
            if (sae || pre_n) early_activity = 1'b1;
            // only row 0 may warm up, and only in the last SWITCH_CYCLES cycles of the wait
            if (wl_en != '0 && (wl_en != 16'd1 || cycles_since_start < SETTLE_CYCLES - SWITCH_CYCLES - 1))
                early_activity = 1'b1;
        end
    end

    // NVM and key records
    bit  nvm_mask_store  [CELLS];
    bit  nvm_value_store [CELLS];
    int  nvm_writes;
    int  key_reads;
    int  decisions;
    int  next_key_addr;

    always @(posedge clk) begin
        if (nvm_we) begin
            nvm_writes++;
            if (nvm_addr < CELLS) begin
                nvm_mask_store[nvm_addr]  = nvm_mask;
                nvm_value_store[nvm_addr] = nvm_value;
            end
        end
        if (key_valid) begin
            key_reads++;
            check(key_addr == next_key_addr, $sformatf("read-back address %0d in order", key_addr));
            check(key_bit == cell_answer(key_addr, 1'b0, 1'b0, range_sel),
                  $sformatf("read-back bit of cell %0d", key_addr));
            next_key_addr++;
        end
        if (decision_valid) decisions++;
    end

    task automatic run_sequence(input bit high_range);
        bit p_read;
        bit n_read;

        range_sel          = high_range;
        rst_n              = 1'b0;
        start              = 1'b0;
        cycles_since_start = -1;
        early_activity     = 1'b0;
        nvm_writes         = 0;
        key_reads          = 0;
        decisions          = 0;
        next_key_addr      = 0;
        for (int index = 0; index < CELLS; index++) begin
            nvm_mask_store[index]  = 1'b0;
            nvm_value_store[index] = 1'b0;
        end

        #12.3 rst_n = 1'b1;
        repeat (5) @(negedge clk);
        check(pre_n == 1'b0 && sae == 1'b0 && wl_en == '0 && !done, "parked before start");
        start = 1'b1;
        @(negedge clk) start = 1'b0;

        fork
            begin
                @(posedge done);
            end
            begin
                repeat (SETTLE_CYCLES + 2 * SWITCH_CYCLES + 60 * CELLS) @(posedge clk);
                check(1'b0, "done within the expected time");
            end
        join_any
        disable fork;

        check(cycles_since_start == SETTLE_CYCLES + 2 * SWITCH_CYCLES + 12 * CELLS, $sformatf(
              "done after settle, two threshold waits and 48 reads (%0d cycles)", cycles_since_start));

        // the last strobes are registered on the edge that raises done
        repeat (2) @(negedge clk);
        check(!early_activity, "no read before the settling count ends");
        check(nvm_writes == CELLS, $sformatf("%0d NVM writes", nvm_writes));
        check(key_reads == CELLS, $sformatf("%0d read-back strobes", key_reads));
        check(decisions == 3 * CELLS, $sformatf("%0d decisions", decisions));

        for (int index = 0; index < CELLS; index++) begin
            p_read = cell_answer(index, 1'b1, 1'b0, high_range);
            n_read = cell_answer(index, 1'b0, 1'b1, high_range);
            check(nvm_mask_store[index] == (p_read == n_read), $sformatf("mask of cell %0d", index));
            check(nvm_value_store[index] == p_read, $sformatf("value of cell %0d", index));
        end

        repeat (20) begin
            @(negedge clk);
            check(done && !pre_n && !sae && wl_en == '0 && csel_n[0], "idle after done");
        end
    endtask

    initial begin
        run_sequence(1'b1);
        run_sequence(1'b0);
        if (failed != 0) $fatal(1);
        $finish;
    end

    // vvp prints its own line on $finish and $fatal, so the summary goes in a final block
    final begin
        $display("%0d passed, %0d failed", passed, failed);
    end

endmodule
