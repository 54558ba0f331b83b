module sar_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         cal_en,
    input  logic         a_outp,
    input  logic         a_outn,
    input  logic         b_outp,
    input  logic         b_outn,
    output logic [114:0] ctrl_a,
    output logic [114:0] ctrl_b,
    output logic [9:0]   dout,
    output logic         dout_valid
);

  localparam int PLATES = 24;
  localparam int WEIGHTS = 23;
  localparam int WIDTH = 24;
  localparam int FRACTION = 16;
  localparam int ERROR_WIDTH = 12;
  localparam int SUM_WIDTH = 32;

  // The termination sits at -1 after sampling and the final interval spans
  // 2 Cu above the last DAC level, so the two cancel and x needs no constant.
  localparam logic signed [SUM_WIDTH-1:0] TERMINATION = '0;

  localparam logic [16:0] SEED_A = 17'h1_3a5d;
  localparam logic [17:0] SEED_B = 18'h2_a5c3;

  // sequencer, rising edge
  logic [3:0] cycle;
  logic       running;
  logic       track_rise;
  logic       tsw;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle      <= 4'd15;
      running    <= 1'b0;
      track_rise <= 1'b1;
      tsw        <= 1'b1;
    end else begin
      cycle      <= cycle + 4'd1;
      running    <= 1'b1;
      track_rise <= (cycle == 4'd15) || (cycle < 4'd4);
      // tsw stays low through the first clock after reset, so the booster
      // recharges and lifts the tie gate again, however long the reset was
      tsw        <= running && ((cycle == 4'd15) || (cycle < 4'd3));
    end
  end

  // sequencer, falling edge
  // converting gates the comparator clock and ends tracking. It changes only
  // while clk is low, so clk & converting cannot glitch.
  logic converting;
  logic have_code;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      converting <= 1'b0;
      have_code  <= 1'b0;
    end else if (running) begin
      converting <= (cycle >= 4'd4) && (cycle != 4'd15);
      if (cycle == 4'd15) have_code <= 1'b1;
    end
  end

  // Reset holds the DAC in its tracking state, top plates on vcm and bottom
  // plates on the input, so the first conversion after a reset of any length
  // starts from the operating charge. rst_n also acts directly on the lines,
  // because registers that never saw a reset edge would leave them floating.
  logic tracking;
  logic top_switch;
  logic cclk;

  assign tracking = (track_rise & ~converting) | ~rst_n;
  assign top_switch = tsw | ~rst_n;
  assign cclk = clk & converting & rst_n;

  // pointer generators
  function automatic logic [16:0] advance_a(input logic [16:0] state);
    logic [16:0] next = state;
    for (int step = 0; step < 5; step++) next = {next[15:0], next[16] ^ next[13]};
    return next;
  endfunction

  function automatic logic [17:0] advance_b(input logic [17:0] state);
    logic [17:0] next = state;
    for (int step = 0; step < 5; step++) next = {next[16:0], next[17] ^ next[10]};
    return next;
  endfunction

  logic [16:0] lfsr_a;
  logic [17:0] lfsr_b;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr_a <= SEED_A;
      lfsr_b <= SEED_B;
    end else if (running && cycle == 4'd15) begin
      lfsr_a <= advance_a(lfsr_a);
      lfsr_b <= advance_b(lfsr_b);
    end
  end

  logic [1:0][3:0] pointer;
  logic [1:0]      shift_up;
  logic [1:0]      outp;

  assign pointer  = {lfsr_b[3:0], lfsr_a[3:0]};
  assign shift_up = {lfsr_b[4], lfsr_a[4]};
  assign outp     = {b_outp, a_outp};

  // weight tables, offset and error estimates
  logic signed [WIDTH-1:0] weight [2][WEIGHTS];
  logic signed [WIDTH-1:0] offset_estimate;
  logic signed [ERROR_WIDTH-1:0] error_estimate [2][WEIGHTS];

  function automatic logic signed [WIDTH-1:0] nominal(input int index);
    int cu;
    if (index < 16) cu = 64;
    else case (index)
      16: cu = 32;
      17: cu = 16;
      18: cu = 16;
      19: cu = 8;
      20: cu = 4;
      21: cu = 2;
      default: cu = 1;
    endcase
    return WIDTH'(cu) <<< FRACTION;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int half = 0; half < 2; half++)
        for (int index = 0; index < WEIGHTS; index++) begin
          weight[half][index] <= nominal(index);
          error_estimate[half][index] <= '0;
        end
      offset_estimate <= '0;
    end else begin
      for (int half = 0; half < 2; half++)
        for (int index = 0; index < WEIGHTS; index++) begin
          weight[half][index] <= weight[half][index];
          error_estimate[half][index] <= error_estimate[half][index];
        end
      offset_estimate <= offset_estimate;
    end
  end

  // per half: decisions, plate states, control lines and corrected value
  for (genvar half = 0; half < 2; half++) begin : g_half
    logic [11:1] decision;
    logic [11:1] decided;
    logic [PLATES-1:0] plus, minus;
    logic [PLATES-1:0] plus_next, minus_next;
    logic [3:0] trial;
    logic [3:0] unused_unit;
    logic [114:0] lines;
    logic signed [SUM_WIDTH-1:0] x;

    logic [3:0] base;
    logic shift;
    logic comparator;

    assign base = pointer[half];
    assign shift = shift_up[half];
    assign comparator = outp[half];
    assign unused_unit = base - 4'd1;

    always_comb begin
      decided = decision;
      if (cycle >= 4'd5) decided[cycle - 4'd4] = comparator;
      trial = (cycle == 4'd3) ? 4'd1 : cycle - 4'd3;
    end

    // decision group of each plate, 0 for the unused unit and the termination
    function automatic logic [3:0] group(input int plate, input logic [3:0] first);
      logic [3:0] offset;
      if (plate >= 16) return (plate == 23) ? 4'd0 : 4'(plate - 11);
      offset = 4'(plate) - first;
      if (offset < 4'd8) return 4'd1;
      if (offset < 4'd12) return 4'd2;
      if (offset < 4'd14) return 4'd3;
      if (offset < 4'd15) return 4'd4;
      return 4'd0;
    endfunction

    // trial presets: decision under test +1, later ones -1, with the path
    // shift on plates 19 to 21 for decisions 1 to 6
    always_comb begin
      logic [3:0] g;
      logic raised;
      for (int plate = 0; plate < PLATES; plate++) begin
        g = group(plate, base);
        raised = (trial <= 4'd6) &&
                 (plate == 21 || (shift ? plate == 19 : plate == 20));
        if (plate == 23) begin
          plus_next[plate]  = 1'b0;
          minus_next[plate] = 1'b1;
        end else if (g == 4'd0) begin
          plus_next[plate]  = 1'b0;
          minus_next[plate] = 1'b0;
        end else if (g < trial) begin
          plus_next[plate]  = decided[g];
          minus_next[plate] = ~decided[g];
        end else if (g == trial || raised) begin
          plus_next[plate]  = 1'b1;
          minus_next[plate] = 1'b0;
        end else begin
          plus_next[plate]  = 1'b0;
          minus_next[plate] = 1'b1;
        end
      end
    end

    // Trial 1 is loaded at the falling edge of cycle 3 behind the tracking
    // mux, so that only tracking moves at the sampling edge.
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) begin
        decision <= '0;
        plus     <= '0;
        minus    <= '0;
      end else if (running && cycle != 4'd4 && cycle >= 4'd3) begin
        decision <= decided;
        plus     <= plus_next;
        minus    <= minus_next;
      end
    end

    // control lines
    logic [PLATES-1:0] holds_vss;
    logic [15:0] unit_tracks;

    always_comb begin
      for (int unit = 0; unit < 16; unit++) unit_tracks[unit] = (4'(unit) != unused_unit);
      holds_vss = '0;
      holds_vss[18] = 1'b1;
      holds_vss[15:0] = ~unit_tracks;
    end

    assign lines[23:0]   = tracking ? '0 : plus;
    assign lines[47:24]  = tracking ? holds_vss : ~plus;
    assign lines[71:48]  = tracking ? '0 : minus;
    assign lines[95:72]  = tracking ? holds_vss : ~minus;
    // Track and top-switch lines are active low, so a logic block whose
    // outputs are all low, before its first clock or unpowered, leaves the
    // DAC tracking with its top plates on vcm instead of floating.
    assign lines[111:96] = tracking ? ~unit_tracks : 16'hffff;
    assign lines[112]    = ~tracking;
    assign lines[113]    = ~top_switch;
    assign lines[114]    = cclk;

    // Correction runs while the conversion ends. Units are final after the
    // falling edge of cycle 8 and take two a clock from then on, each LSB
    // capacitor joins on the rising edge after its own decision, so x is
    // complete at the rising edge that ends cycle 15.
    logic [4:0] even_unit, odd_unit, lsb_plate;
    logic signed [SUM_WIDTH-1:0] even_term, odd_term, lsb_term;

    assign even_unit = {1'b0, cycle[2:0], 1'b0};
    assign odd_unit = {1'b0, cycle[2:0], 1'b1};
    assign lsb_plate = 5'd15 + {2'b00, cycle[2:0]};

    function automatic logic signed [SUM_WIDTH-1:0] term(input logic signed [WIDTH-1:0] value,
                                                        input logic up, input logic down);
      if (up) return SUM_WIDTH'(value);
      if (down) return -SUM_WIDTH'(value);
      return '0;
    endfunction

    always_comb begin
      even_term = term(weight[half][even_unit], plus[even_unit], minus[even_unit]);
      odd_term = term(weight[half][odd_unit], plus[odd_unit], minus[odd_unit]);
      lsb_term = '0;
      if (cycle >= 4'd9) lsb_term = term(weight[half][lsb_plate], plus[lsb_plate], minus[lsb_plate]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) x <= '0;
      else if (cycle == 4'd8) x <= TERMINATION + even_term + odd_term;
      else if (cycle > 4'd8) x <= x + even_term + odd_term + lsb_term;
    end
  end

  assign ctrl_a = g_half[0].lines;
  assign ctrl_b = g_half[1].lines;

  // output code, loaded at the rising edge that starts cycle 1
  logic signed [SUM_WIDTH-1:0] average;
  logic signed [SUM_WIDTH-1:0] code;

  always_comb begin
    average = g_half[0].x + g_half[1].x - SUM_WIDTH'(offset_estimate) + (SUM_WIDTH'(2) <<< FRACTION);
    code = (average >>> (FRACTION + 2)) + SUM_WIDTH'(512);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout       <= 10'd512;
      dout_valid <= 1'b0;
    end else begin
      dout_valid <= 1'b0;
      if (cycle == 4'd0 && have_code) begin
        dout_valid <= 1'b1;
        if (code < 0) dout <= 10'd0;
        else if (code > 1023) dout <= 10'd1023;
        else dout <= code[9:0];
      end
    end
  end

endmodule
