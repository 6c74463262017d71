// Conversion control for the columns on one IREF line. After reset it
// selects the first row with P on VTL for 20 us, so that the column lines
// charge, and then samples every SI cell three times, since the first sample
// from a cold gate only slews C_G. Each row then runs reset,
// fixed time and fixed current, followed by one 4 us sample of the next SI
// cell in turn, so every cell is refreshed within COLUMNS row periods of
// 19.4 us. The parking cell samples whenever no column cell does, and a
// hand-over moves SAMPLE from one cell to the next on one clock edge.
module converter_control #(
  parameter int COLUMNS       = 2,
  parameter int ROWS          = 128,
  parameter int PRESELECT     = 800,   // 20 us
  parameter int POWERUP_ROUNDS = 3,
  parameter int SAMPLE_CLOCKS = 160,   // 4 us
  parameter int RESET_CLOCKS  = 96,
  parameter int FIXED_TIME    = 256,
  parameter int FIXED_CURRENT = 264,
  parameter int ROW_BITS      = $clog2(ROWS)
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [COLUMNS-1:0]    cmp,
  output logic [COLUMNS-1:0]    sample,
  output logic                  sample_park,
  output logic                  az,
  output logic                  strobe,
  output logic                  psteer,
  output logic                  nsteer,
  output logic                  row_select,
  output logic [ROW_BITS-1:0]   row,
  output logic [COLUMNS-1:0][7:0] code,
  output logic [COLUMNS-1:0]    overflow,
  output logic                  code_valid
);
  // Every cell must be refreshed within 2 ms (80,000 clocks at 40 MHz).
  localparam int ROW_PERIOD = SAMPLE_CLOCKS + RESET_CLOCKS + FIXED_TIME + FIXED_CURRENT;
  initial
    if (POWERUP_ROUNDS < 1 || POWERUP_ROUNDS > 4)
      $fatal(1, "converter_control: %0d power-up rounds do not fit the 2-bit round counter", POWERUP_ROUNDS);
  initial
    if (COLUMNS * ROW_PERIOD > 80000)
      $fatal(1, "converter_control: %0d columns on one IREF line exceed the 2 ms refresh", COLUMNS);

  typedef enum logic [2:0] {
    PRESELECTING, FIRST_SAMPLES, RESETTING, INTEGRATING, DISCHARGING, RESAMPLING
  } phase_t;

  localparam int COLUMN_BITS = (COLUMNS > 1) ? $clog2(COLUMNS) : 1;

  phase_t                 phase;
  logic [9:0]             tick;
  logic [COLUMN_BITS-1:0] turn;
  logic [1:0]             round;
  logic signed [9:0]      count;

  logic phase_done;
  always_comb
    case (phase)
      PRESELECTING:  phase_done = (tick == 10'(PRESELECT - 1));
      FIRST_SAMPLES: phase_done = (tick == 10'(SAMPLE_CLOCKS - 1));
      RESETTING:     phase_done = (tick == 10'(RESET_CLOCKS - 1));
      INTEGRATING:   phase_done = (tick == 10'(FIXED_TIME - 1));
      DISCHARGING:   phase_done = (tick == 10'(FIXED_CURRENT - 1));
      RESAMPLING:    phase_done = (tick == 10'(SAMPLE_CLOCKS - 1));
      default:       phase_done = 1'b1;
    endcase

  logic last_turn, last_round;
  assign last_turn  = (turn == COLUMN_BITS'(COLUMNS - 1));
  assign last_round = (round == 2'(POWERUP_ROUNDS - 1));

  // phase sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= PRESELECTING;
      tick         <= '0;
      turn         <= '0;
      round        <= '0;
      row          <= '0;
    end else if (!phase_done) begin
      tick <= tick + 10'd1;
    end else begin
      tick <= '0;
      case (phase)
        PRESELECTING:
          phase <= FIRST_SAMPLES;
        FIRST_SAMPLES:
          if (last_turn) begin
            turn  <= '0;
            round <= round + 1'b1;
            if (last_round) phase <= RESETTING;
          end else begin
            turn <= turn + 1'b1;
          end
        RESETTING:
          phase <= INTEGRATING;
        INTEGRATING:
          phase <= DISCHARGING;
        DISCHARGING: begin
          // the next row is selected while the next cell samples
          phase <= RESAMPLING;
          row   <= (row == ROW_BITS'(ROWS - 1)) ? '0 : row + 1'b1;
        end
        RESAMPLING: begin
          phase <= RESETTING;
          turn  <= last_turn ? '0 : turn + 1'b1;
        end
        default:
          phase <= PRESELECTING;
      endcase
    end

  // Registered switch controls, so that every output moves on the clock edge.
  logic sampling_cell;
  assign sampling_cell = (phase == FIRST_SAMPLES) || (phase == RESAMPLING);

  logic [COLUMNS-1:0] next_sample;
  always_comb begin
    next_sample = '0;
    if (phase_done) begin
      if (phase == PRESELECTING)
        next_sample[0] = 1'b1;
      else if (phase == FIRST_SAMPLES && !(last_turn && last_round))
        next_sample[last_turn ? 0 : turn + 1] = 1'b1;
      else if (phase == DISCHARGING)
        next_sample[turn] = 1'b1;
    end else if (sampling_cell) begin
      next_sample[turn] = 1'b1;
    end
  end

  // AZ opens one clock before the fixed time so that STROBE never pulls on INT.
  // STROBE ends one clock before the fixed time does, so that the first stage
  // has left its clamp by the first clock of the fixed current: released on
  // that clock, it took up to 29 ns to decide a current just below the range.
  phase_t     next_phase;
  logic [9:0] next_tick;
  always_comb begin
    next_phase = phase;
    next_tick  = phase_done ? 10'd0 : tick + 10'd1;
    if (phase_done)
      case (phase)
        PRESELECTING:  next_phase = FIRST_SAMPLES;
        FIRST_SAMPLES: if (last_turn && last_round) next_phase = RESETTING;
        RESETTING:     next_phase = INTEGRATING;
        INTEGRATING:   next_phase = DISCHARGING;
        DISCHARGING:   next_phase = RESAMPLING;
        RESAMPLING:    next_phase = RESETTING;
        default:       next_phase = PRESELECTING;
      endcase
  end

  logic next_converting;
  assign next_converting = (next_phase == INTEGRATING) || (next_phase == DISCHARGING) ||
                           (next_phase == RESETTING && next_tick == 10'(RESET_CLOCKS - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sample      <= '0;
      sample_park <= 1'b1;
      az          <= 1'b1;
      strobe      <= 1'b0;
      psteer      <= 1'b0;
      nsteer      <= 1'b0;
      row_select  <= 1'b0;
    end else begin
      sample      <= next_sample;
      sample_park <= ~|next_sample;
      az          <= ~next_converting;
      strobe      <= (next_phase == INTEGRATING) && (next_tick != 10'(FIXED_TIME - 1));
      psteer      <= (next_phase == INTEGRATING);
      nsteer      <= (next_phase == INTEGRATING) || (next_phase == DISCHARGING);
      row_select  <= 1'b1;
    end

  // Shared counter: it reads minus the synchroniser latency on the first
  // clock of the fixed current, so a loaded count is the code itself.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else if (phase == INTEGRATING && phase_done)
      count <= -10'sd2;
    else if (phase == DISCHARGING)
      count <= count + 10'sd1;

  logic preset, discharging, last_clock;
  assign preset      = (phase == INTEGRATING) && phase_done;
  assign discharging = (phase == DISCHARGING);
  assign last_clock  = discharging && phase_done;

  for (genvar column = 0; column < COLUMNS; column++) begin : columns
    column_code code_register (
      .clk       (clk),
      .rst_n     (rst_n),
      .cmp       (cmp[column]),
      .preset    (preset),
      .sampling  (discharging),
      .last_clock(last_clock),
      .count     (count),
      .code      (code[column]),
      .overflow  (overflow[column])
    );
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      code_valid <= 1'b0;
    else
      code_valid <= (next_phase == RESAMPLING);
endmodule
