`timescale 1ns / 1fs

module nutsa_model (
  input  logic        CLK,
  input  logic [3:0]  A,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [15:0] D,
  input  logic [15:0] BWEN,
  output logic [15:0] Q
);

  localparam int WORDS = 16;
  localparam int BITS = 16;

  // corner parameters, given as plusargs by the block benches; the defaults are round first-cut figures
  real t_clk_wl = 0.55;      // CLK to the selected wordline at half VDDA (ns)
  real wl_start = 0.05;      // wordline midpoint to the cell current's effective start (ns)
  real i_cell = 30.0;        // read current of one cell (uA)
  real c_bl = 50.0;          // bitline capacitance (fF)
  real t_clk_sae = 1.25;     // CLK to SAE at half VDD (ns)
  real t_clk_dclk = 1.25;    // CLK to DCLK at half VDD (ns)
  real t_clk_cut = 1.30;     // CLK to the read wordline's fall (ns)
  real t_clk_cutw = 1.60;    // CLK to the write wordline's fall (ns)
  real t_decide0 = 0.18;     // SAE to decision at split_ref, reading a zero, SAE gap_stream after the last (ns)
  real t_decide1 = 0.18;     // and reading a one (ns)
  real t_decide_idle0 = 0.22;  // the same, SAE gap_idle after the last, with the inner nodes back near VDD (ns)
  real t_decide_idle1 = 0.22;
  real gap_stream = 3.8;     // time between the two firings of those decisions (ns)
  real gap_idle = 12.0;
  real split_ref = 350.0;    // split of those decisions (mV)
  real tau = 0.01;           // regeneration time constant (ns)
  real t_latch0 = 0.30;      // decision to Q falling through half VDD (ns)
  real t_latch1 = 0.39;      // decision to Q rising through half VDD (ns)
  real offset_mean = 0.0;    // sense offset, mean (mV)
  real offset_sigma = 0.0;   // sense offset, sigma; zero for the nominal circuit (mV)
  integer offset_seed = 1;
  real t_restore = 0.26;     // bitline restored from a write's full swing after PCHB falls (ns)
  real t_write = 0.10;       // wordline midpoint to the written cell's flip (ns)
  real t_setup = 0.10;       // published setup (ns)
  real t_hold = 0.15;        // published hold (ns)

  // zero-delay mode, for RTL whose inputs change at the clock edge: no timing rule is checked, inputs are taken at
  // the edge and a read's Q moves t_zero_q after it
  logic zero_delay = 1'b0;
  real t_zero_q = 0.10;

  logic [BITS-1:0] mem [0:WORDS-1];
  real offset [0:BITS-1];

  // what the benches read
  integer violations = 0;
  real split_mv = 0.0;
  real access_ns = 0.0;

  real rise_time = -1.0e9, fall_time = -1.0e9, last_sae = -1.0e9;
  real a_time = -1.0e9, cen_time = -1.0e9, wen_time = -1.0e9, d_time = -1.0e9, bwen_time = -1.0e9;
  logic a_held, cen_held, wen_held, d_held, bwen_held;

  initial begin
    void'($value$plusargs("t_clk_wl=%f", t_clk_wl));
    void'($value$plusargs("wl_start=%f", wl_start));
    void'($value$plusargs("i_cell=%f", i_cell));
    void'($value$plusargs("c_bl=%f", c_bl));
    void'($value$plusargs("t_clk_sae=%f", t_clk_sae));
    void'($value$plusargs("t_clk_dclk=%f", t_clk_dclk));
    void'($value$plusargs("t_clk_cut=%f", t_clk_cut));
    void'($value$plusargs("t_clk_cutw=%f", t_clk_cutw));
    void'($value$plusargs("t_decide0=%f", t_decide0));
    void'($value$plusargs("t_decide1=%f", t_decide1));
    void'($value$plusargs("t_decide_idle0=%f", t_decide_idle0));
    void'($value$plusargs("t_decide_idle1=%f", t_decide_idle1));
    void'($value$plusargs("gap_stream=%f", gap_stream));
    void'($value$plusargs("gap_idle=%f", gap_idle));
    void'($value$plusargs("split_ref=%f", split_ref));
    void'($value$plusargs("tau=%f", tau));
    void'($value$plusargs("t_latch0=%f", t_latch0));
    void'($value$plusargs("t_latch1=%f", t_latch1));
    void'($value$plusargs("offset_mean=%f", offset_mean));
    void'($value$plusargs("offset_sigma=%f", offset_sigma));
    void'($value$plusargs("offset_seed=%d", offset_seed));
    void'($value$plusargs("t_restore=%f", t_restore));
    void'($value$plusargs("t_write=%f", t_write));
    void'($value$plusargs("t_setup=%f", t_setup));
    void'($value$plusargs("t_hold=%f", t_hold));
    zero_delay = $test$plusargs("nutsa_zero_delay");

    // one offset a column, drawn once in microvolts
    for (int column = 0; column < BITS; column++)
      offset[column] = offset_mean + $dist_normal(offset_seed, 0, $rtoi(offset_sigma * 1000.0)) / 1000.0;

    Q = 'x;
    for (int word = 0; word < WORDS; word++) mem[word] = 'x;
  end

  // last change of each input
  always @(A) begin a_time = $realtime; if ($realtime - rise_time < t_hold - 1e-6) a_held = 1'b0; end
  always @(CEN) begin cen_time = $realtime; if ($realtime - rise_time < t_hold - 1e-6) cen_held = 1'b0; end
  always @(WEN) begin wen_time = $realtime; if ($realtime - rise_time < t_hold - 1e-6) wen_held = 1'b0; end
  always @(D) begin d_time = $realtime; if ($realtime - rise_time < t_hold - 1e-6) d_held = 1'b0; end
  always @(BWEN) begin bwen_time = $realtime; if ($realtime - rise_time < t_hold - 1e-6) bwen_held = 1'b0; end

  // split at SAE: cell current over bitline capacitance from the current's effective start (uA/fF = V/ns)
  function automatic real split_at_sae();
    real signal = t_clk_sae - t_clk_wl - wl_start;
    return signal > 0.0 ? 1000.0 * i_cell / c_bl * signal : 0.0;
  endfunction

  // a strong-arm latch regenerates from its net input, so the decision slows as ln(1/input); between firings its
  // inner nodes creep from a threshold below VDD back toward VDD, and it decides later the longer the gap
  function automatic real decision(logic value, real input_mv, real gap);
    real stream = value ? t_decide1 : t_decide0;
    real idle = value ? t_decide_idle1 : t_decide_idle0;
    real share = (gap - gap_stream) / (gap_idle - gap_stream);
    share = share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
    return stream + share * (idle - stream) + tau * $ln(split_ref / input_mv);
  endfunction

  task automatic broken(string rule);
    violations++;
    $display("nutsa_model: %s at %0.3f ns", rule, $realtime);
  endtask

  task automatic corrupt(logic [3:0] address, logic address_good);
    if (address_good) mem[address] = 'x;
    else for (int word = 0; word < WORDS; word++) mem[word] = 'x;
  endtask

  // a masked bit keeps its value, and an unknown mask bit leaves its bit unknown
  function automatic logic [BITS-1:0] merged(logic [BITS-1:0] old, logic [BITS-1:0] data, logic [BITS-1:0] mask);
    for (int column = 0; column < BITS; column++)
      merged[column] = mask[column] === 1'b1 ? old[column] : mask[column] === 1'b0 ? data[column] : 1'bx;
  endfunction

  // an access, decided once the hold window has closed
  task automatic access(real start, logic [3:0] address, logic enable, logic write, logic [BITS-1:0] data,
                        logic [BITS-1:0] mask, logic setup_a, logic setup_cen, logic setup_wen, logic setup_d,
                        logic setup_bwen, logic restored);
    logic address_good, enable_good, write_good;
    #(t_hold);
    address_good = setup_a && a_held && !$isunknown(address);
    enable_good = setup_cen && cen_held && !$isunknown(enable);
    write_good = setup_wen && wen_held && !$isunknown(write);

    // deselected
    if (enable_good && enable) return;

    if (!enable_good) begin
      broken("CEN unknown or changed within setup or hold");
      corrupt(address, address_good);
      Q = 'x;
      return;
    end
    if (!address_good || !write_good) begin
      broken("A or WEN unknown or changed within setup or hold");
      corrupt(address, address_good);
      Q = 'x;
      return;
    end

    if (!write) begin
      if (!setup_d || !d_held) broken("D changed within setup or hold");
      if (!setup_bwen || !bwen_held) broken("BWEN changed within setup or hold");
      if (!setup_d || !d_held) data = 'x;
      if (!setup_bwen || !bwen_held) mask = 'x;
      // the window ends at the write cut or when CLK falls, and the cell must flip inside it
      #(t_clk_wl + t_write - t_hold);
      if (fall_time > start || t_clk_cutw < t_clk_wl + t_write) begin
        broken("write wordline ended before the cell flipped");
        data = 'x;
      end
      mem[address] = merged(mem[address], data, mask);
    end else begin
      read(start, address, restored);
    end
  endtask

  task automatic read(real start, logic [3:0] address, logic restored);
    logic [BITS-1:0] value = mem[address];
    logic [BITS-1:0] resolved = '1;
    logic [BITS-1:0] pending = '1;
    real split = split_at_sae();
    real ready [0:BITS-1];
    real output_time [0:BITS-1];
    real input_mv, elapsed, next, gap;
    logic late;

    if (!restored) begin
      broken("CLK low too short to restore the bitlines");
      resolved = '0;
    end

    // each column decides on its split less its own offset, which helps or opposes the data, and its output latch
    // opens on DCLK
    gap = start + t_clk_sae - last_sae;
    last_sae = start + t_clk_sae;
    split_mv = split;
    access_ns = 0.0;
    for (int column = 0; column < BITS; column++) begin
      input_mv = value[column] ? split - offset[column] : split + offset[column];
      ready[column] = t_clk_sae;
      if (!$isunknown(value[column])) begin
        if (input_mv <= 0.0) resolved[column] = 1'b0;
        else ready[column] = t_clk_sae + decision(value[column], input_mv, gap);
      end
      if (ready[column] < t_clk_dclk) ready[column] = t_clk_dclk;
      output_time[column] = ready[column] + (value[column] === 1'b1 ? t_latch1 : t_latch0);
      if (output_time[column] > access_ns) access_ns = output_time[column];
    end
    if (restored && resolved != '1) broken("read with a split below the sense offset");

    // outputs in the order that they settle; SAE and DCLK fall with CLK, and PCHB must not meet a raised wordline
    elapsed = t_hold;
    late = 1'b0;
    while (pending != '0) begin
      next = 1.0e9;
      for (int column = 0; column < BITS; column++)
        if (pending[column] && output_time[column] < next) next = output_time[column];
      #(next - elapsed);
      elapsed = next;
      for (int column = 0; column < BITS; column++) begin
        if (!pending[column] || output_time[column] != next) continue;
        pending[column] = 1'b0;
        if (fall_time > start && fall_time - start < (ready[column] > t_clk_cut ? ready[column] : t_clk_cut)) begin
          if (!late) broken("CLK fell before the decision or the read wordline's cut");
          late = 1'b1;
          resolved[column] = 1'b0;
        end
        Q[column] = resolved[column] ? value[column] : 1'bx;
      end
    end
  endtask

  // zero-delay access, decided at the edge
  task automatic ideal(logic [3:0] address, logic enable, logic write, logic [BITS-1:0] data, logic [BITS-1:0] mask);
    if (enable === 1'b1) return;
    if ($isunknown(enable) || $isunknown(address) || $isunknown(write)) begin
      broken("A, CEN or WEN unknown");
      corrupt(address, !$isunknown(address));
      Q <= #(t_zero_q) 'x;
    end else if (!write) begin
      mem[address] = merged(mem[address], data, mask);
    end else begin
      Q <= #(t_zero_q) mem[address];
    end
  endtask

  always @(negedge CLK) fall_time = $realtime;

  // static variables of the always block, so set on every start rather than declared with a value
  real start;
  logic restored, setup_a, setup_cen, setup_wen, setup_d, setup_bwen;

  // the setup checks take the hold checks' tolerance, because 10.0 - 9.9 falls just below 0.1 in binary
  always @(posedge CLK) begin
    start = $realtime;
    restored = start - fall_time >= t_restore;
    setup_a = start - a_time >= t_setup - 1e-6;
    setup_cen = start - cen_time >= t_setup - 1e-6;
    setup_wen = start - wen_time >= t_setup - 1e-6;
    setup_d = start - d_time >= t_setup - 1e-6;
    setup_bwen = start - bwen_time >= t_setup - 1e-6;
    rise_time = start;
    {a_held, cen_held, wen_held, d_held, bwen_held} = '1;
    if ($isunknown(CLK)) broken("CLK unknown");
    if (zero_delay) begin
      ideal(A, CEN, WEN, D, BWEN);
    end else begin
      fork
        access(start, A, CEN, WEN, D, BWEN, setup_a, setup_cen, setup_wen, setup_d, setup_bwen, restored);
      join_none
    end
  end

endmodule
