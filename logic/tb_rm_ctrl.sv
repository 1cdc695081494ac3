`timescale 1ns/1ps

// Self-checking testbench for rm_ctrl on sixteen column models
module tb_rm_ctrl;
    import rm_model_pkg::*;

    localparam int SETTLE_CYCLES = 64;
    localparam int SWITCH_CYCLES = 40;
    localparam int ROWS          = 16;
    localparam int COLUMNS       = 16;
    localparam int CELLS         = ROWS * COLUMNS;
    localparam int BOUND_MAX     = 511;

    // From the edge that takes start to the edge that raises done: the power-up wait, a switch wait
    // before every later column, two threshold waits and three passes of four-cycle reads in every
    // column, and the cycle that picks the last bit out of its flop.
    localparam int RUN_CYCLES = SETTLE_CYCLES + (COLUMNS - 1) * SWITCH_CYCLES
                              + COLUMNS * (2 * SWITCH_CYCLES + 3 * 4 * ROWS) + 1;

    // planted offsets, far from both thresholds at 0.8 mV of read noise
    localparam real MARKED_MV   = 45.0;
    localparam real UNMARKED_MV = 0.0;

    logic               clk       = 1'b0;
    logic               rst_n     = 1'b0;
    logic               start     = 1'b0;
    logic               range_sel = 1'b0;
    logic [COLUMNS-1:0] dout;
    logic [8:0]         pass_min  = 9'd1;
    logic [8:0]         pass_max  = 9'(CELLS);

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

    rm_ctrl #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .SWITCH_CYCLES(SWITCH_CYCLES),
        .ROWS         (ROWS),
        .COLUMNS      (COLUMNS)
    ) dut (.*);

    always #2.5 clk = ~clk;

    localparam int OUTPUT_BITS = 16 + COLUMNS + 40;

    wire [OUTPUT_BITS-1:0] outputs = {wl_en, csel_n, pre_n, sae, p_th, n_th, range, nvm_we, nvm_addr,
                                      nvm_mask, nvm_value, key_valid, key_addr, key_bit, decision_valid,
                                      decision_addr, decision_threshold, decision_bit, done, defect};
    wire [OUTPUT_BITS-1:0] reset_outputs = {16'd0, {COLUMNS{1'b1}}, 40'd0};

    // failure count
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 40) $display("FAIL %0.1f ns: %s", $realtime, what);
        end
    endtask

    // column models
    logic [COLUMNS-1:0] model_dout;
    real                planted_mv [CELLS];
    bit                 model_p [CELLS];
    bit                 model_n [CELLS];
    event               plant;
    event               collect;

    for (genvar column = 0; column < COLUMNS; column++) begin : columns
        rm_column_model #(.SEED(1 + column)) model (
            .wl_en  (wl_en),
            .csel_n (csel_n[column]),
            .pre_n  (pre_n),
            .sae    (sae),
            .p_th   (p_th),
            .n_th   (n_th),
            .range  (range),
            .dout   (model_dout[column])
        );

        always @(plant) begin
            for (int row = 0; row < ROWS; row++) model.x_mv[row] = planted_mv[column * ROWS + row];
        end

        always @(collect) begin
            for (int row = 0; row < ROWS; row++) begin
                model_p[column * ROWS + row] = model.last_p[row];
                model_n[column * ROWS + row] = model.last_n[row];
            end
        end
    end

    // DOUT is passed on only from SAE until the next precharge, which is its valid window, and is
    // x elsewhere. A controller that samples on any edge but the one ending the latch reads x.
    logic dout_window = 1'b0;

    always @(posedge sae) dout_window = 1'b1;
    always @(negedge pre_n) dout_window = 1'b0;

    assign dout = dout_window ? model_dout : {COLUMNS{1'bx}};

    function automatic int one_index(input logic [15:0] lines);
        for (int index = 0; index < 16; index++) begin
            if (lines[index] === 1'b1) return index;
        end
        return -1;
    endfunction

    function automatic bit known(input logic [127:0] value);
        return (^value) !== 1'bx;
    endfunction

    // read phases, one line per clock from the values of the cycle just ended
    typedef enum logic [1:0] {
        CYCLE_PRECHARGE,
        CYCLE_EVALUATE,
        CYCLE_LATCH,
        CYCLE_BAD
    } cycle_t;

    cycle_t             last_cycle      = CYCLE_PRECHARGE;
    int                 evaluate_cycles = 0;
    int                 steady_cycles   = 0;
    logic [COLUMNS+2:0] last_lines;
    logic [15:0]        last_wl_en;
    logic [COLUMNS-1:0] last_csel_n;
    logic [15:0]        read_wl_en;
    logic [COLUMNS-1:0] read_csel_n;
    logic [1:0]         read_threshold;
    logic [10:0]        latched [$];
    int                 latches;

    always @(posedge clk) begin : phases
        cycle_t             cycle;
        logic [COLUMNS+2:0] lines;
        int                 column;
        int                 row;

        if (!rst_n) begin
            last_cycle      = CYCLE_PRECHARGE;
            evaluate_cycles = 0;
            steady_cycles   = 0;
            last_lines      = {p_th, n_th, range, csel_n};
        end else begin
            if (pre_n === 1'b0 && sae === 1'b0)      cycle = CYCLE_PRECHARGE;
            else if (pre_n === 1'b1 && sae === 1'b0) cycle = CYCLE_EVALUATE;
            else if (pre_n === 1'b1 && sae === 1'b1) cycle = CYCLE_LATCH;
            else                                     cycle = CYCLE_BAD;

            // precharge cycles with row 0 on since the threshold, range or column last changed
            lines = {p_th, n_th, range, csel_n};
            if (lines !== last_lines) steady_cycles = 0;
            if (cycle == CYCLE_PRECHARGE && wl_en === 16'd1) steady_cycles++;
            last_lines = lines;

            check(cycle != CYCLE_BAD, "PRE_N high or low with SAE, or either unknown");
            check(!(p_th && n_th), "p and n threshold not both set");
            if (last_cycle == CYCLE_LATCH) check(cycle == CYCLE_PRECHARGE, "one latch cycle, then precharge");

            if (cycle == CYCLE_EVALUATE || cycle == CYCLE_LATCH) begin
                check(known({wl_en, csel_n}) && $countones(wl_en) == 1 && $countones(~csel_n) == 1,
                      $sformatf("one row and one column in a read (wl_en %h, csel_n %h)", wl_en, csel_n));
            end

            if (cycle == CYCLE_EVALUATE && last_cycle == CYCLE_PRECHARGE) begin
                evaluate_cycles = 1;
                check(steady_cycles >= SWITCH_CYCLES, $sformatf(
                      "threshold, range and column steady for %0d precharge cycles with row 0 before a read, %0d seen",
                      SWITCH_CYCLES, steady_cycles));
                check(wl_en === last_wl_en && csel_n === last_csel_n, "row and column set in the precharge");
                read_wl_en     = wl_en;
                read_csel_n    = csel_n;
                read_threshold = {n_th, p_th};
            end else if (cycle == CYCLE_EVALUATE) begin
                check(last_cycle == CYCLE_EVALUATE, "evaluate after precharge");
                evaluate_cycles++;
                check(evaluate_cycles <= 2, "two evaluate cycles");
            end

            if (cycle == CYCLE_EVALUATE || cycle == CYCLE_LATCH) begin
                check(wl_en === read_wl_en && csel_n === read_csel_n && {n_th, p_th} === read_threshold,
                      "row, column and threshold held through the read");
            end

            // DOUT is taken on the edge that ends the latch
            if (cycle == CYCLE_LATCH) begin
                check(last_cycle == CYCLE_EVALUATE && evaluate_cycles == 2, "latch after two evaluate cycles");
                row    = one_index(wl_en);
                column = one_index(16'(~csel_n));
                if (row >= 0 && column >= 0) begin
                    latched.push_back({8'(column * ROWS + row), n_th, p_th, dout[column]});
                end
                latches++;
            end

            last_cycle  = cycle;
            last_wl_en  = wl_en;
            last_csel_n = csel_n;
        end
    end

    // settling wait and parked state
    int cycles_since_start = -1;

    always @(posedge clk) begin
        if (cycles_since_start >= 0) cycles_since_start++;
        if (rst_n && start && cycles_since_start < 0) cycles_since_start = 0;
    end

    bit reset_seen = 1'b0;

    always @(negedge clk) begin
        if (reset_seen) check(known(outputs), $sformatf("outputs known (%b)", outputs));
        if (!done) check(defect === 1'b0, "no defect before done");

        if (cycles_since_start >= 0 && cycles_since_start < SETTLE_CYCLES) begin
            check(!sae && !pre_n, "no read before the settling count ends");
            check(!n_th, "no n threshold in the settling wait");
            if (cycles_since_start < SETTLE_CYCLES - SWITCH_CYCLES) begin
                check(wl_en == '0 && !p_th, "no row and no threshold before the last switch wait of settling");
            end else begin
                check(wl_en == 16'd0 || wl_en == 16'd1, "only row 0 in the settling wait");
            end
        end
    end

    // decisions, NVM writes and key reads
    int  decisions;
    int  nvm_total;
    int  key_total;
    int  p_reads [CELLS];
    int  n_reads [CELLS];
    int  key_reads [CELLS];
    int  nvm_writes [CELLS];
    bit  p_bit [CELLS];
    bit  n_bit [CELLS];
    bit  key_expected [CELLS];
    bit  nvm_mask_store [CELLS];
    bit  nvm_value_store [CELLS];
    bit  done_seen;

    always @(posedge clk) begin : strobes
        logic [10:0] expected;

        if (rst_n && decision_valid) begin
            decisions++;
            if (latched.size() == 0) begin
                check(1'b0, $sformatf("decision strobe for %0d with no read behind it", decision_addr));
            end else begin
                expected = latched.pop_front();
                check(decision_addr === expected[10:3] && decision_threshold === expected[2:1],
                      $sformatf("decision %0d threshold %b against read %0d threshold %b",
                                decision_addr, decision_threshold, expected[10:3], expected[2:1]));
                check(decision_bit === expected[0] && known(expected[0]), $sformatf(
                      "decision bit %b of %0d against DOUT %b at the end of its latch",
                      decision_bit, decision_addr, expected[0]));
                case (expected[2:1])
                    2'b01: begin
                        p_reads[expected[10:3]]++;
                        p_bit[expected[10:3]] = expected[0];
                    end
                    2'b10: begin
                        n_reads[expected[10:3]]++;
                        n_bit[expected[10:3]] = expected[0];
                    end
                    2'b00: begin
                        key_expected[expected[10:3]] = expected[0];
                    end
                    default: check(1'b0, "read with both thresholds");
                endcase
            end
        end

        if (rst_n && nvm_we) begin
            nvm_total++;
            if (known(nvm_addr)) begin
                nvm_writes[nvm_addr]++;
                nvm_mask_store[nvm_addr]  = nvm_mask;
                nvm_value_store[nvm_addr] = nvm_value;
                check(p_reads[nvm_addr] == 1 && n_reads[nvm_addr] == 1,
                      $sformatf("NVM write of %0d after its p and n reads", nvm_addr));
                check(nvm_mask === (p_bit[nvm_addr] == n_bit[nvm_addr]) && nvm_value === p_bit[nvm_addr],
                      $sformatf("NVM %0d holds mask %b value %b after reads p %b n %b", nvm_addr,
                                nvm_mask, nvm_value, p_bit[nvm_addr], n_bit[nvm_addr]));
            end else begin
                check(1'b0, "NVM address known");
            end
        end

        if (rst_n && key_valid) begin
            key_total++;
            if (known(key_addr)) begin
                key_reads[key_addr]++;
                check(nvm_writes[key_addr] == 1, $sformatf("read-back of %0d after its NVM write", key_addr));
                check(key_bit === key_expected[key_addr],
                      $sformatf("key bit %b of %0d against its read %b", key_bit, key_addr, key_expected[key_addr]));
            end else begin
                check(1'b0, "key address known");
            end
        end

        if (rst_n && done_seen) begin
            check(!decision_valid && !nvm_we && !key_valid, "no strobe after done");
        end
        if (rst_n && done && !done_seen) begin
            check(key_total == CELLS, $sformatf("done after the last read-back (%0d key strobes)", key_total));
            check(latched.size() == 0, "every read reported at done");
        end
        done_seen = rst_n && done;
    end

    // run control
    task automatic clear_records();
        latched.delete();
        latches            = 0;
        decisions          = 0;
        nvm_total          = 0;
        key_total          = 0;
        cycles_since_start = -1;
        for (int address = 0; address < CELLS; address++) begin
            p_reads[address]         = 0;
            n_reads[address]         = 0;
            key_reads[address]       = 0;
            nvm_writes[address]      = 0;
            p_bit[address]           = 1'b0;
            n_bit[address]           = 1'b0;
            key_expected[address]    = 1'b0;
            nvm_mask_store[address]  = 1'b0;
            nvm_value_store[address] = 1'b0;
        end
    endtask

    task automatic reset_and_start(input bit high_range);
        @(negedge clk);
        #1.1 rst_n = 1'b0;
        reset_seen = 1'b1;
        clear_records();
        range_sel = high_range;
        pass_min  = 9'd1;
        pass_max  = 9'(CELLS);
        repeat (3) @(negedge clk);
        check(outputs === reset_outputs, $sformatf("reset values in reset (%b)", outputs));
        #1.3 rst_n = 1'b1;

        repeat (4) begin
            @(negedge clk);
            check(outputs === reset_outputs, "parked before start");
        end
        start = 1'b1;
        @(negedge clk);
        start     = 1'b0;
        range_sel = !high_range;
    endtask

    // A reset between clock edges must bring every output back at once and keep it there.
    task automatic reset_check(input string where);
        check(outputs !== reset_outputs, $sformatf("outputs away from reset before the reset %s", where));
        #1.7 rst_n = 1'b0;
        #0.1 check(outputs === reset_outputs, $sformatf("reset values at once, reset %s (%b)", where, outputs));
        repeat (3) begin
            @(negedge clk);
            check(outputs === reset_outputs, $sformatf("reset values held, reset %s", where));
        end
        #1.3 rst_n = 1'b1;
        repeat (6) begin
            @(negedge clk);
            check(outputs === reset_outputs, $sformatf("parked after the reset %s", where));
        end
    endtask

    task automatic wait_done(output bit finished);
        finished = 1'b0;
        fork
            begin
                @(posedge done);
                finished = 1'b1;
            end
            begin
                repeat (RUN_CYCLES + 100) @(posedge clk);
            end
        join_any
        disable fork;
        check(finished, "done within the expected time");
    endtask

    task automatic expect_defect(input int minimum, input int maximum, input bit expected, input int marked);
        @(negedge clk);
        pass_min = 9'(minimum);
        pass_max = 9'(maximum);
        repeat (2) @(negedge clk);
        check(defect === expected, $sformatf("defect %b with %0d marked, pass_min %0d, pass_max %0d",
                                             defect, marked, minimum, maximum));
    endtask

    // one whole enrolment and read-back, checked at the end and swept over the defect bounds
    task automatic enrol(input bit high_range, output int marked, output bit same);
        bit finished;
        bit marked_one;
        bit marked_zero;

        reset_and_start(high_range);
        wait_done(finished);
        check(cycles_since_start == RUN_CYCLES,
              $sformatf("done %0d cycles after start, %0d expected", cycles_since_start, RUN_CYCLES));
        repeat (2) @(negedge clk);

        -> collect;
        #0.5;
        check(decisions == 3 * CELLS && latches == 3 * CELLS,
              $sformatf("%0d decisions from %0d reads", decisions, latches));
        check(nvm_total == CELLS && key_total == CELLS,
              $sformatf("%0d NVM writes and %0d key strobes", nvm_total, key_total));

        marked      = 0;
        marked_one  = 1'b0;
        marked_zero = 1'b0;
        for (int address = 0; address < CELLS; address++) begin
            check(p_reads[address] == 1 && n_reads[address] == 1 && key_reads[address] == 1 && nvm_writes[address] == 1,
                  $sformatf("address %0d: %0d p, %0d n and %0d key reads, %0d NVM writes", address, p_reads[address],
                            n_reads[address], key_reads[address], nvm_writes[address]));
            check(p_bit[address] == model_p[address] && n_bit[address] == model_n[address],
                  $sformatf("address %0d: reads p %b n %b, model decided p %b n %b", address, p_bit[address],
                            n_bit[address], model_p[address], model_n[address]));
            check(nvm_mask_store[address] == (model_p[address] == model_n[address]) && nvm_value_store[address] == model_p[address],
                  $sformatf("address %0d: NVM mask %b value %b", address, nvm_mask_store[address], nvm_value_store[address]));
            if (nvm_mask_store[address]) begin
                marked++;
                if (nvm_value_store[address]) marked_one = 1'b1;
                else marked_zero = 1'b1;
            end
        end
        same = !(marked_one && marked_zero);

        repeat (20) begin
            @(negedge clk);
            check(done && !pre_n && !sae && wl_en == '0 && csel_n == '1 && !p_th && !n_th,
                  "parked in precharge after done");
            check(range == high_range, "range held from start");
        end

        for (int delta = -2; delta <= 2; delta++) begin
            if (marked + delta >= 0 && marked + delta <= BOUND_MAX) begin
                expect_defect(marked + delta, BOUND_MAX, same || marked < marked + delta, marked);
                expect_defect(0, marked + delta, same || marked > marked + delta, marked);
            end
        end
        expect_defect(marked, marked, same, marked);
        if (marked > 0) expect_defect(marked - 1, marked + 1, same, marked);
        expect_defect(0, BOUND_MAX, same, marked);
    endtask

    // reads part of a run and resets it
    task automatic interrupt(input bit high_range, input int column, input bit in_wait);
        bit finished;

        reset_and_start(high_range);
        finished = 1'b0;
        fork
            begin
                if (in_wait) begin
                    wait (n_th && pre_n === 1'b0 && csel_n[column] === 1'b0);
                    repeat (10) @(negedge clk);
                end else begin
                    wait (key_valid && key_addr[7:4] == 4'(column));
                    @(negedge clk);
                end
                finished = 1'b1;
            end
            begin
                repeat (RUN_CYCLES) @(posedge clk);
            end
        join_any
        disable fork;
        check(finished, $sformatf("interrupt point in column %0d reached", column));
        reset_check($sformatf("in column %0d", column));
    endtask

    // planted columns
    task automatic plant_normal(input int seed);
        real value;
        for (int address = 0; address < CELLS; address++) begin
            gauss(seed, value);
            planted_mv[address] = 30.0 * value;
        end
        -> plant;
        #0.5;
    endtask

    // every third cell marked with the given value, and one odd cell with the other if asked
    task automatic plant_marked(input bit value, input int odd_cell);
        for (int address = 0; address < CELLS; address++) begin
            if (address % 3 == 0) planted_mv[address] = value ? MARKED_MV : -MARKED_MV;
            else planted_mv[address] = UNMARKED_MV;
        end
        if (odd_cell >= 0) planted_mv[odd_cell] = value ? -MARKED_MV : MARKED_MV;
        -> plant;
        #0.5;
    endtask

    localparam int PLANTED_MARKED = (CELLS + 2) / 3;

    int marked_high;
    int marked_low;
    int marked;
    bit same;

    initial begin
        #20;

        // the models' own cells
        enrol(1'b1, marked_high, same);
        check(!same, "own cells marked with both values, high range");
        enrol(1'b0, marked_low, same);
        check(!same, "own cells marked with both values, low range");

        // a second set of cells
        plant_normal(7);
        enrol(1'b1, marked, same);
        enrol(1'b0, marked, same);

        // every marked value the same, and one marked value different
        plant_marked(1'b1, -1);
        enrol(1'b0, marked, same);
        check(marked == PLANTED_MARKED && same, $sformatf("%0d marked ones planted, %0d found", PLANTED_MARKED, marked));
        expect_defect(1, CELLS, 1'b1, marked);
        reset_check("after done with defect");

        plant_marked(1'b0, -1);
        enrol(1'b1, marked, same);
        check(marked == PLANTED_MARKED && same, $sformatf("%0d marked zeros planted, %0d found", PLANTED_MARKED, marked));

        plant_marked(1'b1, 129);
        enrol(1'b1, marked, same);
        check(marked == PLANTED_MARKED && !same, $sformatf("one marked zero among %0d found as %0d", PLANTED_MARKED, marked));

        // resets part way through
        plant_normal(11);
        interrupt(1'b1, 3, 1'b1);
        interrupt(1'b1, 6, 1'b0);

        $display("marked_high = %0d", marked_high);
        $display("marked_low = %0d", marked_low);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
