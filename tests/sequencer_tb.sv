`timescale 1ns/1ps

// Phase sequencer testbench with its own reference of the frame

module sequencer_tb;

  parameter int CAL_CYCLES = 400;
  parameter int RANDOM_EDGES = 4000;
  parameter int SEED = 7;

  localparam int WIN = 0;
  localparam int RST = 1;
  localparam int P1  = 2;
  localparam int P2  = 3;
  localparam int P3  = 4;
  localparam int P4  = 5;
  localparam int SMP = 6;
  localparam int CAL = 7;
  localparam logic [7:0] ACTIVE_LOW = 8'((1 << RST) | (1 << P1) | (1 << P2));

  // An input change must act within LATENCY edges. Inside that window either
  // outcome is accepted, since the synchronisers decide which edge sees it.
  localparam int LATENCY = 8;
  localparam int CLEAR_EDGE = 3;
  localparam int CLEAR_EDGES = 3;
  localparam int RECOVERY_EDGES = 20;
  localparam int EDGE_LIMIT = 12000 + RANDOM_EDGES + 14 * CAL_CYCLES;

  typedef enum {RUN, PARK, CALIBRATE} reference_state_t;

  logic clk = 1'b0;
  logic rst_n;
  logic cal_req;
  logic [1:0] mode;
  logic [7:0] phase_port;
  logic [7:0] phase;

  sequencer #(.CAL_CYCLES(CAL_CYCLES)) dut (
    .clk(clk),
    .rst_n(rst_n),
    .cal_req(cal_req),
    .mode(mode),
    .phase(phase_port)
  );

  // Reference works active high
  assign phase = phase_port ^ ACTIVE_LOW;

  always #5 clk = ~clk;

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  int calibrations = 0;

  // Reference state
  reference_state_t state;
  logic [7:0] expected;
  logic [7:0] clear_word;
  logic [7:0] cal_start_word;
  logic [7:0] baseline_word;
  int frame_position;
  int cal_count;
  int edge_count = 0;
  int mode_change_edge = 0;
  int cal_rise_edge = 0;
  int park_entry_edge = 0;
  int clear_since_edge = 0;
  bit cal_owed = 0;
  bit park_possible = 0;
  bit reset_seen = 0;
  bit first_frame_due = 0;
  int random_state = SEED;
  int park_positions[5] = '{3, 8, 13, 19, 0};

  // Frame as the list of changes at each edge
  function automatic logic [7:0] after_edge(input int k, input logic [7:0] word);
    case (k)
      0:  word[WIN] = 1'b0;
      2:  begin word[SMP] = 1'b0; word[RST] = 1'b1; end
      3:  begin word[P3] = 1'b0; word[P4] = 1'b0; word[P1] = 1'b1; word[P2] = 1'b1; end
      6:  begin word[RST] = 1'b0; word[WIN] = 1'b1; end
      10: word[WIN] = 1'b0;
      12: begin word[P2] = 1'b0; word[P1] = 1'b0; word[RST] = 1'b1; end
      13: begin word[P4] = 1'b1; word[SMP] = 1'b1; end
      16: begin word[RST] = 1'b0; word[WIN] = 1'b1; word[P3] = 1'b1; end
      default: ;
    endcase
    return word;
  endfunction

  function automatic int draw(input int range);
    return $unsigned($random(random_state)) % range;
  endfunction

  function automatic int later(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  function automatic bit run_sure();
    return mode == 2'b01 && edge_count - mode_change_edge >= LATENCY;
  endfunction

  function automatic bit park_sure();
    return mode != 2'b01 && edge_count - mode_change_edge >= LATENCY;
  endfunction

  function automatic bit cal_sure();
    return cal_owed && edge_count - cal_rise_edge >= LATENCY;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ps, edge %0d: %s (phase %b, expected %b, port %b)", $time, edge_count, what, phase,
             expected, phase_port);
  endtask

  task automatic expect_word(input string what);
    checks++;
    if (phase !== expected) fail(what);
  endtask

  // Reference steps
  task automatic start_calibration();
    if (!cal_owed) fail("calibration without a request");
    cal_owed = 0;
    park_possible = 0;
    calibrations++;
    state = CALIBRATE;
    cal_count = 0;
    expected = cal_start_word;
    expect_word("calibration start");
  endtask

  task automatic enter_clear_after_calibration();
    expected[SMP] = 1'b0;
    if (park_sure()) begin
      state = PARK;
      park_entry_edge = edge_count;
    end else begin
      state = RUN;
      frame_position = CLEAR_EDGE;
      park_possible = !run_sure();
    end
  endtask

  task automatic follow_run();
    frame_position = (frame_position + 1) % 20;

    if (park_possible && frame_position > CLEAR_EDGE && frame_position <= 6 && phase === cal_start_word) begin
      state = PARK;
      start_calibration();
      return;
    end

    if (frame_position == CLEAR_EDGE) begin
      if (phase === cal_start_word) begin
        start_calibration();
        return;
      end
      if (cal_sure()) fail("request not served where the clear begins");
      expected = after_edge(CLEAR_EDGE, expected);
      expect_word("frame enters the clear");
      clear_since_edge = edge_count;
      if (park_sure()) begin
        state = PARK;
        park_entry_edge = edge_count;
      end else begin
        park_possible = !run_sure();
      end
      return;
    end

    expected = after_edge(frame_position, expected);
    if (frame_position == 6 && park_possible) begin
      park_possible = 0;
      if (phase === clear_word) begin
        state = PARK;
        park_entry_edge = clear_since_edge;
        expected = clear_word;
        expect_word("parked where the clear began");
        return;
      end
    end
    expect_word($sformatf("frame edge %0d", frame_position));
  endtask

  task automatic follow_park();
    if (phase === cal_start_word) begin
      start_calibration();
      return;
    end

    if (phase === baseline_word) begin
      if (park_sure()) fail($sformatf("left the park with mode %b", mode));
      if (edge_count - clear_since_edge < CLEAR_EDGES) fail("clear shorter than three cycles");
      state = RUN;
      frame_position = 6;
      expected = baseline_word;
      expect_word("unpark at edge 6");
      return;
    end

    expected = clear_word;
    expect_word("parked");
    if (run_sure() && !cal_owed && edge_count - later(mode_change_edge, park_entry_edge) > LATENCY + CLEAR_EDGES)
      fail("still parked in mode 01");
    if (cal_owed && park_sure() && edge_count - later(cal_rise_edge, park_entry_edge) > LATENCY)
      fail("request not served while parked");
  endtask

  task automatic follow_calibration();
    cal_count++;
    if (cal_count == 1) begin
      expected[RST] = 1'b0;
      expected[WIN] = 1'b1;
    end else if (cal_count == CAL_CYCLES) begin
      expected[CAL] = 1'b0;
    end else if (cal_count == CAL_CYCLES + 1) begin
      expected[WIN] = 1'b0;
    end else if (cal_count == CAL_CYCLES + 2) begin
      // the clear after calibration, with the hold following out
      expected[RST] = 1'b1;
      expected[SMP] = 1'b1;
      clear_since_edge = edge_count;
    end else if (cal_count == CAL_CYCLES + 2 + RECOVERY_EDGES) begin
      enter_clear_after_calibration();
    end
    expect_word($sformatf("calibration cycle %0d", cal_count));
  endtask

  task automatic advance();
    @(posedge clk);
    #1;
    edge_count++;
    if (first_frame_due) begin
      checks++;
      if (phase_port !== '0) fail("port word not 0 before the first frame");
    end
    case (state)
      RUN:       follow_run();
      PARK:      follow_park();
      CALIBRATE: follow_calibration();
      default:   fail("reference state lost");
    endcase
  endtask

  task automatic follow(input int edges);
    repeat (edges) advance();
  endtask

  task automatic go_to(input int position);
    int bound;
    bound = 0;
    do begin
      advance();
      bound++;
    end while (!(state == RUN && frame_position == position) && bound < 40);
    if (bound >= 40) fail($sformatf("never reached frame edge %0d", position));
  endtask

  // Stimulus, applied between edges
  task automatic set_mode(input logic [1:0] value);
    if (value != mode) mode_change_edge = edge_count;
    mode = value;
  endtask

  task automatic pulse_cal(input int width);
    cal_req = 1'b1;
    cal_owed = 1;
    cal_rise_edge = edge_count;
    fork
      #(width) cal_req = 1'b0;
    join_none
  endtask

  task automatic assert_reset(input string where);
    rst_n = 1'b0;
    #0.5;
    expected = clear_word;
    expect_word("asynchronous reset");
    checks++;
    if (phase_port !== '0) fail($sformatf("reset %s did not return the port word to 0", where));
    first_frame_due = 1;
    state = PARK;
    cal_owed = 0;
    park_possible = 0;
    mode_change_edge = edge_count;
    park_entry_edge = edge_count;
    clear_since_edge = edge_count;
  endtask

  task automatic release_reset();
    rst_n = 1'b1;
    mode_change_edge = edge_count;
    park_entry_edge = edge_count;
    clear_since_edge = edge_count;
  endtask

  task automatic expect_state(input reference_state_t wanted, input string what);
    checks++;
    if (state != wanted) fail(what);
  endtask

  task automatic expect_first_frame(input string what);
    checks++;
    if (first_frame_due) fail(what);
  endtask

  task automatic expect_calibrations(input int wanted, input string what);
    checks++;
    if (calibrations != wanted) fail($sformatf("%s: %0d calibrations, wanted %0d", what, calibrations, wanted));
  endtask

  // Unknown outputs from the first reset on
  always @(clk or phase) begin
    if (reset_seen && $isunknown(phase)) unknown_outputs++;
  end

  // Outputs move only on a clock edge or in reset
  realtime last_edge = -1.0;

  always @(posedge clk) last_edge = $realtime;

  always @(phase) begin
    if (reset_seen && rst_n === 1'b1 && $realtime != last_edge) begin
      failures++;
      $display("FAIL at %0t ps: phase changed between clock edges", $time);
    end
  end

  // Port held at 0 from reset until the baseline of the first frame
  always @(phase_port) begin
    if (first_frame_due && phase_port !== '0) begin
      if (rst_n === 1'b1 && $realtime == last_edge && phase === baseline_word) first_frame_due = 0;
      else fail("port word left 0 before the first frame");
    end
  end

  task automatic report();
    $display("checks = %0d", checks);
    $display("calibrations = %0d", calibrations);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
  endtask

  initial begin
    #(10.0 * EDGE_LIMIT);
    fail("watchdog: the bench did not finish");
    report();
    $finish;
  end

  initial begin
    int calibrations_before;

    clear_word = '0;
    clear_word[RST] = 1'b1;
    clear_word[P1] = 1'b1;
    clear_word[P2] = 1'b1;
    cal_start_word = clear_word;
    cal_start_word[CAL] = 1'b1;
    baseline_word = after_edge(6, clear_word);

    // Reset before any clock edge
    rst_n = 1'b1;
    cal_req = 1'b0;
    mode = 2'b01;
    #1;
    reset_seen = 1;
    assert_reset("before the first edge");
    follow(3);
    #2;
    release_reset();

    // First frames after reset
    follow(LATENCY + CLEAR_EDGES + 3 * 20);
    expect_state(RUN, "not running after reset");
    expect_first_frame("no frame after reset");

    // Park from several frame positions, then run again
    foreach (park_positions[i]) begin
      go_to(park_positions[i]);
      #3;
      set_mode(2'b00);
      follow(2 * 20 + 10);
      expect_state(PARK, "did not park");
      set_mode(2'b10);
      follow(20);
      set_mode(2'b11);
      follow(20);
      set_mode(2'b01);
      follow(LATENCY + CLEAR_EDGES + 2 * 20);
      expect_state(RUN, "did not leave the park");
    end

    // Calibration requested mid-frame
    calibrations_before = calibrations;
    go_to(8);
    #4;
    pulse_cal(25);
    follow(20 + CAL_CYCLES + 2 + RECOVERY_EDGES + 2 * 20);
    expect_calibrations(calibrations_before + 1, "mid-frame request");
    expect_state(RUN, "not running after calibration");

    // A request during calibration is served where the next clear begins
    calibrations_before = calibrations;
    go_to(15);
    #2;
    pulse_cal(25);
    follow(10 + CAL_CYCLES / 2);
    #3;
    pulse_cal(25);
    follow(CAL_CYCLES + 40 + CAL_CYCLES + 2 + RECOVERY_EDGES + 20);
    expect_calibrations(calibrations_before + 2, "request during calibration");

    // Calibration while parked, and a request held high
    calibrations_before = calibrations;
    set_mode(2'b00);
    follow(2 * 20 + 10);
    expect_state(PARK, "did not park before calibration");
    #6;
    pulse_cal(25);
    follow(LATENCY + CAL_CYCLES + 2 + RECOVERY_EDGES + 30);
    expect_state(PARK, "did not park again after calibration");
    #2;
    cal_req = 1'b1;
    cal_owed = 1;
    cal_rise_edge = edge_count;
    follow(2 * CAL_CYCLES + 40);
    cal_req = 1'b0;
    follow(20);
    expect_calibrations(calibrations_before + 2, "parked and held requests");
    expect_state(PARK, "did not stay parked");

    // Mode 00 given during calibration parks at its end
    set_mode(2'b01);
    follow(LATENCY + CLEAR_EDGES + 20);
    go_to(5);
    pulse_cal(25);
    follow(20 + CAL_CYCLES / 2);
    set_mode(2'b00);
    follow(CAL_CYCLES / 2 + RECOVERY_EDGES + 30);
    expect_state(PARK, "did not park after calibration");
    set_mode(2'b01);
    follow(LATENCY + CLEAR_EDGES + 20);

    // Asynchronous reset inside a signal window and inside calibration
    go_to(17);
    #2;
    assert_reset("in a signal window");
    follow(2);
    #2;
    release_reset();
    follow(LATENCY + CLEAR_EDGES + 2 * 20);
    expect_state(RUN, "not running after the second reset");
    expect_first_frame("no frame after the second reset");
    go_to(8);
    pulse_cal(25);
    follow(20 + CAL_CYCLES / 2);
    #6;
    assert_reset("in calibration");
    follow(2);
    #6;
    release_reset();
    follow(LATENCY + CLEAR_EDGES + 2 * 20);
    expect_state(RUN, "not running after reset in calibration");
    expect_first_frame("no frame after reset in calibration");

    // Random mode changes and requests
    repeat (RANDOM_EDGES) begin
      advance();
      #(draw(8) + 0.5);
      if (draw(60) == 0) begin
        case (draw(10))
          0, 1:    set_mode(2'b00);
          2:       set_mode(2'b10);
          3:       set_mode(2'b11);
          default: set_mode(2'b01);
        endcase
      end
      if (!cal_owed && state != CALIBRATE && draw(300) == 0) pulse_cal(25);
    end
    set_mode(2'b01);
    follow(2 * CAL_CYCLES + 60);

    report();
    $finish;
  end

endmodule
