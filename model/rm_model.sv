`timescale 1ns/1ps

package rm_model_pkg;

  // Icarus accepts only input arguments on functions, so the generator that
  // must advance its seed is a task.
  localparam int GAUSS_SD = 1 << 24;

  task automatic gauss(inout int seed, output real value);
    value = $dist_normal(seed, 0, GAUSS_SD) / real'(GAUSS_SD);
  endtask

  function automatic bit p_read(real x, real o, real n, real t);
    return x + o + n > t;
  endfunction

  function automatic bit n_read(real x, real o, real n, real t);
    return x + o + n > -t;
  endfunction

  function automatic bit later_read(real x, real d, real o_t, real n);
    return x + d + o_t + n > 0.0;
  endfunction

endpackage


// Behavioural column of 16 cells at the macro's logic pins. Each cell keeps
// a fixed offset x_mv, and every rising SAE draws fresh read noise and decides
// the selected row against the threshold chosen by P_TH, N_TH and RANGE. DOUT
// follows 3 ns later and is cleared when PRE_N falls. A rise of SAE on a bad
// pin state makes DOUT unknown, so that a testbench cannot miss it.
module rm_column_model #(
    parameter int  SEED          = 1,
    parameter real SIGMA_CELL_MV = 30.0,
    parameter real OFFSET_MV     = 0.0,
    parameter real NOISE_MV      = 0.8,
    parameter real T_LOW_MV      = 10.0,
    parameter real T_HIGH_MV     = 20.0
) (
    input  logic [15:0] wl_en,
    input  logic        csel_n, pre_n, sae, p_th, n_th, range,
    output logic        dout
);
  import rm_model_pkg::*;

  localparam realtime DECIDE_DELAY = 3ns;

  real x_mv [16];
  bit  last_p [16];
  bit  last_n [16];
  int  reads;

  int  cell_seed;
  int  noise_seed;

  // cell offsets
  // The noise has its own seed, so overwriting x_mv leaves it alone. A
  // testbench must overwrite x_mv after time 0 to avoid racing this block.
  initial begin
    real value;
    cell_seed  = SEED;
    noise_seed = SEED ^ 32'h5bd1_e995;
    reads      = 0;
    dout       = 1'b0;
    for (int row = 0; row < 16; row++) begin
      gauss(cell_seed, value);
      x_mv[row] = SIGMA_CELL_MV * value;
      last_p[row] = 1'b0;
      last_n[row] = 1'b0;
    end
  end

  function automatic int selected_row(logic [15:0] lines);
    int row;
    row = -1;
    for (int i = 0; i < 16; i++) begin
      if (lines[i] === 1'b1) begin
        if (row >= 0) return -1;
        row = i;
      end else if (lines[i] !== 1'b0) begin
        return -1;
      end
    end
    return row;
  endfunction

  always @(posedge sae) begin : decide
    int  row;
    real noise, threshold;
    bit  value;

    // $isunknown misreads this concatenation in Icarus, so an XOR reduction
    // catches an unknown pin instead.
    row = selected_row(wl_en);
    if (csel_n !== 1'b0 || pre_n !== 1'b1 || row < 0 ||
        (^{p_th, n_th, range}) === 1'bx) begin
      dout <= #DECIDE_DELAY 1'bx;
    end else begin
      gauss(noise_seed, noise);
      noise = NOISE_MV * noise;
      threshold = range ? T_HIGH_MV : T_LOW_MV;

      if (p_th && !n_th) begin
        value = p_read(x_mv[row], OFFSET_MV, noise, threshold);
        last_p[row] = value;
      end else if (n_th && !p_th) begin
        value = n_read(x_mv[row], OFFSET_MV, noise, threshold);
        last_n[row] = value;
      end else begin
        value = p_read(x_mv[row], OFFSET_MV, noise, 0.0);
      end

      reads++;
      dout <= #DECIDE_DELAY value;
    end
  end

  always @(negedge pre_n) dout <= 1'b0;

endmodule


// Statistics of many cells under the model's equations, in integer steps of
// 10 nV on one seed. Every noise draw is split exactly into a core (|z| <= 3)
// and a rare tail, and the cells whose draws all fall in the core run a fast
// loop that decides a read far from its threshold without drawing its noise.
// The other cells, picked by geometric gaps, run the plain equations.
module rm_model_run;
  import rm_model_pkg::*;

  localparam real STEP_MV = 1.0e-5;
  localparam int  CORE_Z  = 3;
  localparam real TAIL_P  = 0.0026997960632601913;   // 2Q(3)
  localparam int  SLOTS   = 4;                       // p, n, cold and hot reads

  int  seed;
  real sigma_cell, noise, threshold, offset, offset_cold, offset_hot;
  real sigma_cold, sigma_hot;
  int  marked, errors_cold, errors_hot;

  // plusargs
  function automatic real real_arg(string name);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "missing plusarg +%s=", name);
    if ($sscanf(text, "%f%s", value, rest) != 1)
      $fatal(1, "plusarg +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic int int_arg(string name);
    string text, rest;
    int value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "missing plusarg +%s=", name);
    if ($sscanf(text, "%d%s", value, rest) != 1)
      $fatal(1, "plusarg +%s=%s is not an integer", name, text);
    return value;
  endfunction

  function automatic real checked(string name, real value, real low, real high);
    if (value < low || value > high)
      $fatal(1, "plusarg +%s=%g is outside %g to %g", name, value, low, high);
    return value;
  endfunction

  function automatic int steps(real mv);
    return int'(mv / STEP_MV);
  endfunction

  // draws of the flagged cells
  task automatic uniform(output real value);
    value = ({$random(seed)} + 0.5) / 4294967296.0;
  endtask

  task automatic next_gap(output int gap);
    real u;
    uniform(u);
    gap = 1 + int'($floor($ln(u) / (SLOTS * $ln(1.0 - TAIL_P))));
  endtask

  task automatic core_z(output real z);
    do gauss(seed, z); while (z > CORE_Z || z < -CORE_Z);
  endtask

  // Marsaglia's method for the normal tail beyond CORE_Z
  task automatic tail_z(output real z);
    real u, v, excess;
    do begin
      uniform(u);
      uniform(v);
      excess = -$ln(u) / CORE_Z;
    end while (-2.0 * $ln(v) <= excess * excess);
    uniform(u);
    z = (u < 0.5) ? -(CORE_Z + excess) : CORE_Z + excess;
  endtask

  // vvp crashes on unpacked arrays inside an automatic task, so this one is
  // static.
  task flagged_cell();
    bit  tail [SLOTS];
    real z [SLOTS];
    real u, x;
    int  first;
    bit  value;

    // Given at least one tail draw, the first one falls on slot k with odds
    // (1-q)^k q, and every later slot is a tail draw with odds q.
    uniform(u);
    u = u * (1.0 - (1.0 - TAIL_P) ** SLOTS);
    first = 0;
    while (first < SLOTS - 1 && u >= 1.0 - (1.0 - TAIL_P) ** (first + 1)) first++;
    for (int slot = 0; slot < SLOTS; slot++) begin
      if (slot <= first) begin
        tail[slot] = slot == first;
      end else begin
        uniform(u);
        tail[slot] = u < TAIL_P;
      end
    end

    gauss(seed, x);
    x = sigma_cell * x;
    for (int slot = 0; slot < SLOTS; slot++) begin
      if (tail[slot]) tail_z(z[slot]);
      else            core_z(z[slot]);
    end

    // A later read's draw stands for the sum of its shift and its noise.
    value = p_read(x, offset, noise * z[0], threshold);
    if (value == n_read(x, offset, noise * z[1], threshold)) begin
      marked++;
      if (later_read(x, sigma_cold * z[2], offset_cold, 0.0) != value) errors_cold++;
      if (later_read(x, sigma_hot * z[3], offset_hot, 0.0) != value) errors_hot++;
    end
  endtask

  initial begin
    int cells, remaining, gap, run;
    int cell_sd, noise_sd, cold_sd, hot_sd;
    int noise_band, minus_noise_band, cold_band, minus_cold_band;
    int hot_band, minus_hot_band;
    int t, minus_t, enrol_offset, cold_delta, hot_delta;
    int p_high, p_low, n_high, n_low, cold_high, cold_low, hot_high, hot_low;
    int safe_high, safe_low;
    int x, draw;
    bit value, n_value, later;
    real shift_cold, shift_hot;

    cells       = int_arg("cells");
    seed        = int_arg("seed");
    sigma_cell  = checked("sigma_cell_mv", real_arg("sigma_cell_mv"), 0.0, 300.0);
    noise       = checked("noise_mv", real_arg("noise_mv"), 0.0, 100.0);
    threshold   = checked("t_mv", real_arg("t_mv"), 0.0, 200.0);
    offset      = checked("offset_mv", real_arg("offset_mv"), -200.0, 200.0);
    offset_cold = checked("offset_cold_mv", real_arg("offset_cold_mv"), -200.0, 200.0);
    offset_hot  = checked("offset_hot_mv", real_arg("offset_hot_mv"), -200.0, 200.0);
    shift_cold  = checked("shift_cold_mv", real_arg("shift_cold_mv"), 0.0, 100.0);
    shift_hot   = checked("shift_hot_mv", real_arg("shift_hot_mv"), 0.0, 100.0);
    if (cells <= 0) $fatal(1, "plusarg +cells=%0d must be positive", cells);

    // integer bounds
    // The shift and the noise of one later read are independent normals that
    // meet only as a sum, so each later read draws the sum at once.
    sigma_cold = $sqrt(shift_cold ** 2 + noise ** 2);
    sigma_hot  = $sqrt(shift_hot ** 2 + noise ** 2);
    cell_sd  = steps(sigma_cell);
    noise_sd = steps(noise);
    cold_sd  = steps(sigma_cold);
    hot_sd   = steps(sigma_hot);
    noise_band = CORE_Z * noise_sd;
    cold_band  = CORE_Z * cold_sd;
    hot_band   = CORE_Z * hot_sd;
    minus_noise_band = -noise_band;
    minus_cold_band  = -cold_band;
    minus_hot_band   = -hot_band;

    t            = steps(threshold);
    minus_t      = -t;
    enrol_offset = steps(offset);
    cold_delta   = steps(offset_cold) - enrol_offset;
    hot_delta    = steps(offset_hot) - enrol_offset;

    p_high    = t + noise_band;
    p_low     = t - noise_band;
    n_high    = -t + noise_band;
    n_low     = -t - noise_band;
    cold_high = -cold_delta + cold_band;
    cold_low  = -cold_delta - cold_band;
    hot_high  = -hot_delta + hot_band;
    hot_low   = -hot_delta - hot_band;
    safe_high = p_high;
    if (cold_high > safe_high) safe_high = cold_high;
    if (hot_high > safe_high) safe_high = hot_high;
    safe_low = n_low;
    if (cold_low < safe_low) safe_low = cold_low;
    if (hot_low < safe_low) safe_low = hot_low;

    // cells
    // x holds the cell offset plus the enrolment sense offset. A read with x
    // above its high bound or at or below its low bound is decided for every
    // core draw of its noise.
    marked = 0;
    errors_cold = 0;
    errors_hot = 0;
    remaining = cells;
    while (remaining > 0) begin
      next_gap(gap);
      run = (gap - 1 < remaining) ? gap - 1 : remaining;
      remaining -= run;

      repeat (run) begin
        x = $dist_normal(seed, 0, cell_sd) + enrol_offset;
        if (x > safe_high || x <= safe_low) begin
          marked++;
        end else if (x <= p_low && x > n_high) begin
          // p read 0 and n read 1, not marked
        end else begin
          if (x > p_high) value = 1'b1;
          else if (x <= p_low) value = 1'b0;
          else begin
            do draw = $dist_normal(seed, 0, noise_sd);
            while (draw > noise_band || draw < minus_noise_band);
            value = x + draw > t;
          end

          if (x > n_high) n_value = 1'b1;
          else if (x <= n_low) n_value = 1'b0;
          else begin
            do draw = $dist_normal(seed, 0, noise_sd);
            while (draw > noise_band || draw < minus_noise_band);
            n_value = x + draw > minus_t;
          end

          if (value == n_value) begin
            marked++;

            if (x > cold_high) later = 1'b1;
            else if (x <= cold_low) later = 1'b0;
            else begin
              do draw = $dist_normal(seed, 0, cold_sd);
              while (draw > cold_band || draw < minus_cold_band);
              later = x + cold_delta + draw > 0;
            end
            if (later != value) errors_cold++;

            if (x > hot_high) later = 1'b1;
            else if (x <= hot_low) later = 1'b0;
            else begin
              do draw = $dist_normal(seed, 0, hot_sd);
              while (draw > hot_band || draw < minus_hot_band);
              later = x + hot_delta + draw > 0;
            end
            if (later != value) errors_hot++;
          end
        end
      end

      if (remaining > 0) begin
        flagged_cell();
        remaining--;
      end
    end

    $display("cells = %0d", cells);
    $display("marked = %0d", marked);
    $display("errors_cold = %0d", errors_cold);
    $display("errors_hot = %0d", errors_hot);
    $finish(0);
  end

endmodule
