// Behavioural ring, dividers, PFD and sampler
// The integral unit moves a divider edge by about 1 ps a cycle, so this
// model keeps femtosecond precision.
`timescale 1ps/1fs
module coctick_ring_model (
  input  logic        ref_clk,
  input  logic [7:0]  band,
  input  logic [63:0] therm,
  input  logic        dith,
  input  logic [4:0]  ptrim,
  input  logic        pen,
  input  logic        fdn,
  input  logic        div_rst,
  input  logic        ref_en,
  input  logic        div_en,
  input  logic [3:0]  m,
  input  logic        compare_mode,
  input  logic [7:0]  compare_width_ref,
  input  logic [7:0]  compare_width_div,
  output logic        div_clk,
  output logic        early
);

  // Nominal groups: period t0 + cap_step * c + unit_step * units, in ps
  real t0        [4] = '{97.03448, 140.7, 204.015, 295.82175};
  real cap_step  [4] = '{1.3655172, 1.98, 2.871, 4.16295};
  real unit_step [4] = '{0.041379, 0.06, 0.087, 0.12615};

  // Knobs the benches set
  real    scale         = 1.0;     // period multiplier
  real    shift_units   = 0.0;     // extra period in units of the band's group
  real    dn_per_code   = 0.018;   // period increase per ptrim code with DN held
  real    div_delay     = 50.0;    // ring edge to div_clk edge
  real    overlap       = 50.0;    // PFD reset overlap
  logic   dead          = 1'b0;    // ring stopped
  int     drop_edges    = 0;       // divider edges still to swallow
  int     seed          = 1;

  // Figures the benches read
  real    last_error    = 0.0;     // div edge minus ref edge of the last pair
  real    last_bad_time = 0.0;     // time of the last pair off by more than 20 ps
  int     pairs         = 0;
  int     gate_errors   = 0;       // compares that passed a wrong or extra edge
  int     ref_passed    = 0;
  int     div_passed    = 0;
  int     ref_index     = 0;
  int     div_index     = 0;

  real    pending_shift = 0.0;
  real    next_rise     = 0.0;
  real    up_time       = 0.0;
  real    dn_time       = 0.0;
  logic   up            = 1'b0;
  logic   dn            = 1'b0;
  logic   winner        = 1'b0;
  logic   ref_gate      = 1'b1;
  logic   div_gate      = 1'b1;
  int     random_state;

  initial random_state = seed;

  function automatic int units_on();
    int total = 0;
    for (int i = 0; i < 64; i++) total += (therm[i] === 1'b1);
    return total;
  endfunction

  // Period of the ring at the present codes
  function automatic real period();
    int  drive;
    real value;
    drive = band[7:6];
    value = t0[drive] + cap_step[drive] * band[5:0]
            + unit_step[drive] * (units_on() + (dith === 1'b1) + shift_units);
    value = value * scale;
    if (fdn === 1'b1) value = value * (1.0 + dn_per_code * ptrim);
    return value;
  endfunction

  function automatic real gain();
    real held;
    held = dn_per_code * ptrim;
    return held / (1.0 + held);
  endfunction

  function automatic real uniform();
    random_state = random_state * 1103515245 + 12345;
    return ((random_state >>> 8) & 32'hFFFF) / 65536.0;
  endfunction

  // Divider: first edge N ring periods after release plus the wait for a ring edge
  initial begin
    div_clk = 1'b0;
    forever begin
      wait (div_rst === 1'b0);
      ref_index = 0;
      div_index = 0;
      ref_passed = 0;
      div_passed = 0;
      if (dead) begin
        wait (div_rst === 1'b1);
      end else begin
        next_rise = $realtime + uniform() * period() + 2 * m * period() + div_delay;
        fork
          begin : edges
            forever begin
              #(next_rise - $realtime);
              if (drop_edges > 0) drop_edges--;
              else div_clk = 1'b1;
              #(m * period());
              div_clk = 1'b0;
              next_rise = $realtime + m * period() + pending_shift;
              pending_shift = 0.0;
            end
          end
          wait (div_rst === 1'b1);
        join_any
        disable fork;
        div_clk = 1'b0;
      end
    end
  end

  // Enable latches, open while their own clock is low
  always_latch if (!ref_clk) ref_gate = ref_en;
  always_latch if (!div_clk) div_gate = div_en;

  // Tri-state PFD
  always @(posedge ref_clk) begin
    ref_index++;
    if (ref_gate === 1'b1 && div_rst === 1'b0) begin
      ref_passed++;
      if (compare_mode && (ref_passed > 1 || ref_index != compare_width_ref)) gate_errors++;
      up_time = $realtime;
      up = 1'b1;
      if (!dn) winner = 1'b1;
      else finish_pair();
    end
  end

  always @(posedge div_clk) begin
    div_index++;
    if (div_gate === 1'b1 && div_rst === 1'b0) begin
      div_passed++;
      if (compare_mode && (div_passed > 1 || div_index != compare_width_div)) gate_errors++;
      dn_time = $realtime;
      dn = 1'b1;
      if (!up) winner = 1'b0;
      else finish_pair();
    end
  end

  // Correct the phase by K times the exclusive width, then reset both
  task automatic finish_pair();
    last_error = dn_time - up_time;
    pairs++;
    if (last_error > 20.0 || last_error < -20.0) last_bad_time = $realtime;
    if (pen === 1'b1) pending_shift -= gain() * last_error;
    #(overlap);
    up = 1'b0;
    dn = 1'b0;
  endtask

  always @(posedge div_rst) begin
    up = 1'b0;
    dn = 1'b0;
  end

  // Sampler retimed on the falling reference edge
  initial early = 1'b0;
  always @(negedge ref_clk) early <= winner;

endmodule
