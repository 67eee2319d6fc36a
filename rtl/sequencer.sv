`timescale 1ns/1ps

// Phase sequencer for the flip-capacitor channel. A counter steps through the
// 20 cycles of a 200 ns frame, and mode changes and calibration requests are
// taken only where a frame enters its clear, which keeps frames whole.
// Calibration holds the loop closed for CAL_CYCLES cycles, then a long clear
// brings the output and the hold back to vref before frames resume.
// The phase words are built active high and leave the module with rst, p1 and
// p2 inverted (rst_b, p1_b, p2_b), so the all-zero word of reset, of a parked
// sequencer or of an unclocked co-simulation is the channel's clear.
module sequencer #(
  parameter int CAL_CYCLES = 400
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_req,
  input  logic [1:0] mode,
  output logic [7:0] phase
);

  // Phase bits
  localparam int WIN = 0;
  localparam int RST = 1;
  localparam int P1  = 2;
  localparam int P2  = 3;
  localparam int P3  = 4;
  localparam int P4  = 5;
  localparam int SMP = 6;
  localparam int CAL = 7;

  // Phase words of the frame
  localparam logic [7:0] SETTLE       = 8'((1 << SMP) | (1 << P4) | (1 << P3));
  localparam logic [7:0] SAMPLED      = 8'((1 << RST) | (1 << P4) | (1 << P3));
  localparam logic [7:0] CLEAR        = 8'((1 << RST) | (1 << P1) | (1 << P2));
  localparam logic [7:0] BASELINE     = 8'((1 << WIN) | (1 << P1) | (1 << P2));
  localparam logic [7:0] BASELINE_END = 8'((1 << P1) | (1 << P2));
  localparam logic [7:0] CUT          = 8'(1 << RST);
  localparam logic [7:0] RECOVER      = 8'((1 << RST) | (1 << P1) | (1 << P2) | (1 << SMP));
  localparam logic [7:0] FLIP         = 8'((1 << RST) | (1 << P4) | (1 << SMP));
  localparam logic [7:0] SIGNAL       = 8'((1 << WIN) | (1 << P3) | (1 << P4) | (1 << SMP));
  localparam logic [7:0] CAL_BIT      = 8'(1 << CAL);

  // Output polarity
  localparam logic [7:0] ACTIVE_LOW   = 8'((1 << RST) | (1 << P1) | (1 << P2));

  localparam int FRAME_CYCLES = 20;
  localparam logic [4:0] CLEAR_CYCLE = 5'd3;

  // Calibration leaves out wherever the inverting stage needs it, about 0.6 V
  // below vref at ss_cold, and the OTA needs about 60 ns under S_rst to bring
  // it back; the pad and the OTA's gain-boost node need about 100 ns more. The
  // clear after calibration is 20 cycles longer than a frame's, or the first
  // frame starts with that charge on C_f and those nodes still moving. S_smp is
  // closed in it up to the frame's own clear, so the hold leaves whatever level
  // it kept through a park and the calibration and follows out to vref. Edge 13
  // of the first frame then finds the hold near out, as in later frames.
  localparam int RECOVERY_CYCLES = 20;
  localparam int CAL_END = CAL_CYCLES + RECOVERY_CYCLES + 2;
  localparam int COUNT_BITS = $clog2(CAL_END + 1);

  typedef enum logic [1:0] {
    RUN,
    PARK,
    CALIBRATE
  } state_t;

  // The loop must be closed for at least one cycle before cal falls
  if (CAL_CYCLES < 2) begin : cal_cycles_check
    $error("CAL_CYCLES must be at least 2");
  end

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Input synchronisers
  logic [2:0] cal_sync;
  logic [1:0] mode_meta;
  logic [1:0] mode_sync;
  logic [1:0] mode_last;
  logic [1:0] mode_accepted;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cal_sync      <= '0;
      mode_meta     <= '0;
      mode_sync     <= '0;
      mode_last     <= '0;
      mode_accepted <= '0;
    end else begin
      cal_sync  <= {cal_sync[1:0], cal_req};
      mode_meta <= mode;
      mode_sync <= mode_meta;
      mode_last <= mode_sync;
      // The two mode bits are synchronised separately, so a change of both can
      // show a third code for one cycle. A code is taken only once it repeats.
      if (mode_sync == mode_last) mode_accepted <= mode_sync;
    end
  end

  // cal_req held high through reset counts as a request once reset is released.
  logic cal_rise;
  logic run_mode;

  assign cal_rise = cal_sync[1] & ~cal_sync[2];
  assign run_mode = (mode_accepted == 2'b01);

  // Frame and calibration state
  state_t state, state_next;
  logic [4:0] cycle, cycle_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic pending, request, start_cal;

  assign request = pending | cal_rise;

  always_comb begin
    state_next = state;
    cycle_next = cycle;
    count_next = count;
    start_cal  = 1'b0;

    case (state)
      RUN: begin
        cycle_next = (cycle == 5'(FRAME_CYCLES - 1)) ? 5'd0 : cycle + 5'd1;
        if (cycle_next == CLEAR_CYCLE) begin
          if (request)       start_cal = 1'b1;
          else if (!run_mode) state_next = PARK;
        end
      end

      PARK: begin
        if (request) begin
          start_cal = 1'b1;
        end else if (run_mode) begin
          state_next = RUN;
          cycle_next = CLEAR_CYCLE + 5'd1;
        end
      end

      CALIBRATE: begin
        count_next = count + 1'b1;
        if (count_next == COUNT_BITS'(CAL_END)) begin
          if (run_mode) state_next = RUN;
          else          state_next = PARK;
          cycle_next = CLEAR_CYCLE;
        end
      end

      default: begin
        state_next = PARK;
        cycle_next = CLEAR_CYCLE;
      end
    endcase

    if (start_cal) begin
      state_next = CALIBRATE;
      cycle_next = CLEAR_CYCLE;
      count_next = '0;
    end
  end

  // Phase word for each state. Each window ends two cycles before the charge
  // cut or the sample, so the loop settles with no input current first.
  function automatic logic [7:0] frame_word(input logic [4:0] frame_cycle);
    if (frame_cycle >= 5'd16) return SIGNAL;
    if (frame_cycle >= 5'd13) return FLIP;
    if (frame_cycle == 5'd12) return CUT;
    if (frame_cycle >= 5'd10) return BASELINE_END;
    if (frame_cycle >= 5'd6)  return BASELINE;
    if (frame_cycle >= 5'd3)  return CLEAR;
    if (frame_cycle == 5'd2)  return SAMPLED;
    return SETTLE;
  endfunction

  function automatic logic [7:0] word_for(input state_t word_state, input logic [4:0] frame_cycle,
                                          input logic [COUNT_BITS-1:0] cal_count);
    case (word_state)
      RUN:       return frame_word(frame_cycle);
      CALIBRATE: begin
        if (cal_count == '0)                             return CLEAR | CAL_BIT;
        if (cal_count < COUNT_BITS'(CAL_CYCLES))         return BASELINE | CAL_BIT;
        if (cal_count == COUNT_BITS'(CAL_CYCLES))        return BASELINE;
        if (cal_count == COUNT_BITS'(CAL_CYCLES + 1))    return BASELINE_END;
        return RECOVER;
      end
      default:   return CLEAR;
    endcase
  endfunction

  // State and phase registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state   <= PARK;
      cycle   <= CLEAR_CYCLE;
      count   <= '0;
      pending <= 1'b0;
      phase   <= '0;
    end else begin
      state   <= state_next;
      cycle   <= cycle_next;
      count   <= count_next;
      pending <= request & ~start_cal;
      phase   <= word_for(state_next, cycle_next, count_next) ^ ACTIVE_LOW;
    end
  end

endmodule
