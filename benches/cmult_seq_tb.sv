// Self-checking testbench of the wake-up sequencer against an event model of the wake-up table.
`timescale 1ps / 1fs

package wake_rows;
  typedef enum {UNKNOWN, POWER_DOWN, BIAS_ON, HOLD, RELEASED, RUN, CONNECTED} row_type;
endpackage


// EVENT MODEL OF THE WAKE-UP TABLE
// It knows nothing of the outputs until it has seen EN or RST_N low once.
module wake_table
  import wake_rows::*;
(
  input  logic clk,
  input  logic en,
  input  logic rst_n,
  output logic known,
  output logic pd,
  output logic pre,
  output logic boost,
  output logic boostl,
  output logic conn
);

  row_type row = UNKNOWN;
  int entries [7];  // times each row was entered

  always @(en or rst_n)
    if (en === 1'b0 || rst_n === 1'b0) row = POWER_DOWN;

  always @(posedge clk)
    if (en === 1'b1 && rst_n === 1'b1)
      case (row)
        POWER_DOWN: row = BIAS_ON;
        HOLD:       row = RELEASED;
        RUN:        row = CONNECTED;
        default:    ;
      endcase

  always @(negedge clk)
    if (en === 1'b1 && rst_n === 1'b1)
      case (row)
        BIAS_ON:  row = HOLD;
        RELEASED: row = RUN;
        default:  ;
      endcase

  always @(row)
    entries[row]++;

  assign known  = row != UNKNOWN;
  assign pd     = known ? row == POWER_DOWN : 1'bx;
  assign boostl = known ? row == BIAS_ON : 1'bx;
  assign pre    = known ? (row == POWER_DOWN || row == BIAS_ON || row == HOLD) : 1'bx;
  assign boost  = known ? (row == BIAS_ON || row == HOLD || row == RELEASED) : 1'bx;
  assign conn   = known ? row == CONNECTED : 1'bx;

endmodule


// SEQUENCER WITH ITS MODEL AND CHECKER
module checked_sequencer (
  input logic clk,
  input logic en,
  input logic rst_n
);

  logic [9:0] outputs;
  logic [9:0] expected;
  logic       known;
  logic       pd, pre, boost, boostl, conn;

  int    checks = 0;
  int    failures = 0;
  int    unknown_outputs = 0;
  string label = "";  // case in progress, for the log

  cmult_seq dut (
    .clk, .en, .rst_n,
    .pd(outputs[7]), .pd_n(outputs[6]),
    .pre(outputs[5]), .pre_n(outputs[4]),
    .boost(outputs[3]), .boost_n(outputs[2]),
    .boostl(outputs[1]), .boostl_n(outputs[0]),
    .conn(outputs[9]), .conn_n(outputs[8])
  );

  wake_table model (.clk, .en, .rst_n, .known, .pd, .pre, .boost, .boostl, .conn);

  assign expected = {conn, ~conn, pd, ~pd, pre, ~pre, boost, ~boost, boostl, ~boostl};

  function automatic string image(input logic [9:0] value);
    return $sformatf("pd %b pd_n %b pre %b pre_n %b boost %b boost_n %b boostl %b boostl_n %b conn %b conn_n %b",
                     value[7], value[6], value[5], value[4], value[3], value[2], value[1], value[0],
                     value[9], value[8]);
  endfunction

  function automatic int unknown_count();
    int count = 0;
    for (int i = 0; i < 10; i++)
      if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  task automatic check(input string when);
    int unknown;
    if (!known) return;
    checks++;
    unknown = unknown_count();
    unknown_outputs += unknown;
    if (outputs !== expected) begin
      failures++;
      if (failures <= 20)
        $display("FAILED at %0.6f us, %s, %s: got %s, the table gives %s",
                 $realtime / 1e6, label, when, image(outputs), image(expected));
    end
    else if (outputs[9] !== 1'b0 && (outputs[7] !== 1'b0 || outputs[5] !== 1'b0 || outputs[3] !== 1'b0)) begin
      failures++;
      if (failures <= 20)
        $display("FAILED at %0.6f us, %s, %s: gates not open while PD, PRE or BOOST is high, %s",
                 $realtime / 1e6, label, when, image(outputs));
    end
    else if (unknown > 0)
      $display("UNKNOWN at %0.6f us, %s, %s: %s", $realtime / 1e6, label, when, image(outputs));
  endtask

  // CONTINUOUS CHECKS
  // Every change is checked 1 fs later, when the time step has settled. Stimulus moves on
  // whole picoseconds, so no second event can fall inside that wait.
  always @(clk or en or rst_n or outputs or expected) begin
    #0.001;
    check("after a change");
  end

  // The sampling grid is offset by half a picosecond, so it never meets an edge.
  initial begin
    #0.5;
    forever begin
      #2000000;
      check("on the 2 us grid");
    end
  end

endmodule


module cmult_seq_tb;
  import wake_rows::*;

  localparam longint PERIOD = 30517578;         // 32.768 kHz, in ps
  localparam longint WATCHDOG = 64'd5_000_000_000_000;  // 5 s
  localparam int     RANDOM_PHASES = 48;
  localparam int     RESET_OFFSETS = 90;

  logic clk, en, rst_n;
  logic free_clk;
  logic [3:0] reset_en, reset_rst_n;
  logic clk_held_low, clk_held_high;

  checked_sequencer main (.clk, .en, .rst_n);

  // Reset test: EN low and high, each with the clock running and stopped.
  checked_sequencer reset_en_low_running   (.clk(free_clk), .en(reset_en[0]), .rst_n(reset_rst_n[0]));
  checked_sequencer reset_en_low_stopped   (.clk(clk_held_low), .en(reset_en[1]), .rst_n(reset_rst_n[1]));
  checked_sequencer reset_en_high_running  (.clk(free_clk), .en(reset_en[2]), .rst_n(reset_rst_n[2]));
  checked_sequencer reset_en_high_stopped  (.clk(clk_held_high), .en(reset_en[3]), .rst_n(reset_rst_n[3]));

  int     duty_percent = 50;
  longint high_time = PERIOD / 2;
  bit     clock_on = 0;
  time    last_clock_edge = -1;
  time    last_input_change = -1;
  int     bench_errors = 0;
  integer seed = 32768;

  string  group = "";
  int     group_checks, group_failures, group_unknown;

  // BENCH HELPERS
  task automatic bench_error(input string what);
    bench_errors++;
    $display("BENCH ERROR at %0.6f us, %s: %s", $realtime / 1e6, main.label, what);
  endtask

  // An input that changes in the same time step as a clock edge only shows the
  // simulator's event order, so the cases avoid it and any such event is an error.
  task automatic note_input();
    if ($time == last_clock_edge) bench_error("an input changed at a clock edge");
    last_input_change = $time;
  endtask

  task automatic drive_en(input logic value);
    main.check("before EN changes");
    note_input();
    en = value;
  endtask

  task automatic drive_rst_n(input logic value);
    main.check("before RST_N changes");
    note_input();
    rst_n = value;
  endtask

  task automatic drive_clock(input logic value);
    main.check("before a clock edge");
    if ($time == last_input_change) bench_error("a clock edge fell on an input change");
    last_clock_edge = $time;
    clk = value;
  endtask

  task automatic expect_row(input row_type want);
    if (main.model.row != want)
      bench_error($sformatf("the model is in %s, not in %s", main.model.row.name(), want.name()));
  endtask

  task automatic begin_group(input string name);
    group = name;
    group_checks = main.checks;
    group_failures = main.failures;
    group_unknown = main.unknown_outputs;
  endtask

  task automatic end_group();
    $display("case %-58s %7d checks %5d failed %3d unknown", group,
             main.checks - group_checks, main.failures - group_failures,
             main.unknown_outputs - group_unknown);
  endtask

  function automatic longint random_below(input longint limit);
    return ({$random(seed), $random(seed)} & 64'h7fff_ffff_ffff_ffff) % limit;
  endfunction

  // CLOCK
  // The duty is read at each rising edge, so a change never makes a short cycle.
  // Clearing clock_on holds the clock at the level that it has.
  always begin : clock
    longint high;
    wait (clock_on);
    high = PERIOD * duty_percent / 100;
    high_time = high;
    drive_clock(1'b1);
    #(high);
    wait (clock_on);
    drive_clock(1'b0);
    #(PERIOD - high);
  end

  // Power down at a quarter period after a rising edge, which is never an edge.
  task automatic power_down();
    @(posedge clk);
    #(PERIOD / 4);
    drive_en(1'b0);
    #(PERIOD + PERIOD / 2);
    expect_row(POWER_DOWN);
  endtask

  // EN RISING AT A PHASE
  task automatic wake_at_phase(input longint phase);
    main.label = $sformatf("%s, EN at %0d ps after a rising edge", group, phase);
    @(posedge clk);
    #(phase);
    drive_en(1'b1);
    #(4 * PERIOD);
    expect_row(CONNECTED);
    power_down();
  endtask

  task automatic phase_sweep();
    longint phase;
    begin_group($sformatf("EN rising, phase sweep, duty %0d%%", duty_percent));
    wake_at_phase(1);
    wake_at_phase(10);
    wake_at_phase(1000);
    wake_at_phase(high_time / 2);
    wake_at_phase(high_time - 1000);
    wake_at_phase(high_time - 1);
    wake_at_phase(high_time + 1);
    wake_at_phase(high_time + 1000);
    wake_at_phase(high_time + (PERIOD - high_time) / 2);
    wake_at_phase(PERIOD - 1000);
    wake_at_phase(PERIOD - 1);
    for (int i = 0; i < RANDOM_PHASES; i++) begin
      phase = 1 + random_below(PERIOD - 1);
      if (phase == high_time) phase++;
      wake_at_phase(phase);
    end
    end_group();
  endtask

  // EN GLITCHES
  task automatic high_glitch(input longint phase, input longint width);
    main.label = $sformatf("%s, %0d ps high from %0d ps after a rising edge", group, width, phase);
    @(posedge clk);
    #(phase);
    drive_en(1'b1);
    #(width);
    drive_en(1'b0);
    #(3 * PERIOD);
    expect_row(POWER_DOWN);
  endtask

  task automatic low_glitch(input row_type row, input longint delay, input longint width);
    main.label = $sformatf("%s, %0d ps low from %0d ps into %s", group, width, delay, row.name());
    @(posedge clk);
    #(PERIOD / 3 + 7);
    drive_en(1'b1);
    wait (main.model.row == row);
    #(delay);
    drive_en(1'b0);
    #(width);
    drive_en(1'b1);
    #(4 * PERIOD);
    expect_row(CONNECTED);
    power_down();
  endtask

  task automatic glitches();
    longint widths [6];
    longint phases [4];
    row_type rows [5];
    widths = '{2, 1000, 1000000, PERIOD / 4 + 3, PERIOD / 2 + 5, PERIOD - 1000};
    phases = '{1, high_time - 1001, high_time + 1001, PERIOD - 1};
    rows = '{BIAS_ON, HOLD, RELEASED, RUN, CONNECTED};

    begin_group($sformatf("EN high glitch shorter than a period, duty %0d%%", duty_percent));
    for (int p = 0; p < 4; p++)
      for (int w = 0; w < 6; w++)
        high_glitch(phases[p], widths[w]);
    end_group();

    begin_group($sformatf("EN low glitch shorter than a period, duty %0d%%", duty_percent));
    for (int r = 0; r < 5; r++)
      for (int w = 0; w < 6; w++) begin
        low_glitch(rows[r], 1, widths[w]);
        low_glitch(rows[r], 1000003, widths[w]);
      end
    end_group();
  endtask

  // EN FALLING DURING THE WAKE-UP
  task automatic fall_in(input row_type row, input longint delay);
    main.label = $sformatf("%s, EN low %0d ps into %s", group, delay, row.name());
    @(posedge clk);
    #(PERIOD / 3 + 7);
    drive_en(1'b1);
    wait (main.model.row == row);
    #(delay);
    drive_en(1'b0);
    #(2 * PERIOD);
    expect_row(POWER_DOWN);
  endtask

  task automatic falls_during(input string name, input row_type row, input longint length);
    begin_group($sformatf("EN falling %s, duty %0d%%", name, duty_percent));
    fall_in(row, 1);
    fall_in(row, 1000);
    fall_in(row, length / 2);
    fall_in(row, length - 1000);
    fall_in(row, length - 1);
    end_group();
  endtask

  // RST_N SWEEP
  // RST_N falls at an offset from EN rising, for a glitch, a few microseconds and
  // more than a period. Offsets on a grid with random jitter, then RST_N falling and
  // rising close to each of the first seven edges after EN.
  task automatic reset_at(input longint phase, input longint offset, input longint width);
    main.label = $sformatf("%s, %0d ps low from %0d ps after EN", group, width, offset);
    @(posedge clk);
    #(phase);
    drive_en(1'b1);
    #(offset);
    drive_rst_n(1'b0);
    #(width);
    drive_rst_n(1'b1);
    #(4 * PERIOD);
    expect_row(CONNECTED);
    power_down();
  endtask

  task automatic reset_sweep();
    longint widths [3];
    longint phase, offset, edge_time;
    widths = '{1, 3000001, PERIOD + PERIOD / 2 + 1001};
    phase = PERIOD / 3 + 7;

    begin_group($sformatf("RST_N asserted across the wake-up, duty %0d%%", duty_percent));
    for (int w = 0; w < 3; w++) begin
      for (int i = 0; i < RESET_OFFSETS; i++) begin
        offset = i * (PERIOD / 20) + 1 + random_below(PERIOD / 20 - 2);
        reset_at(phase, offset, widths[w]);
      end
      for (int k = 0; k < 7; k++) begin
        edge_time = high_time - phase + (k + 1) / 2 * (PERIOD - high_time) + k / 2 * high_time;
        reset_at(phase, edge_time - (widths[w] == 1 ? 2 : 1), widths[w]);
        reset_at(phase, edge_time + 1, widths[w]);
        if (widths[w] > 1 && edge_time > widths[w] + 1) begin
          reset_at(phase, edge_time - widths[w] - 1, widths[w]);
          reset_at(phase, edge_time - widths[w] + 1, widths[w]);
        end
      end
    end
    end_group();
  endtask

  // CLOCK STOPPED BEFORE EN
  task automatic stop_before_en(input logic level);
    main.label = $sformatf("%s, clock held %b", group, level);
    if (level) @(posedge clk);
    else       @(negedge clk);
    #(PERIOD / 8);
    clock_on = 0;
    #(PERIOD);
    drive_en(1'b1);
    #(5 * PERIOD);
    expect_row(POWER_DOWN);
    #(PERIOD / 8 + 3);
    clock_on = 1;
    #(4 * PERIOD);
    expect_row(CONNECTED);
    power_down();
  endtask

  // CLOCK STOPPED DURING THE WAKE-UP
  // Every output holds the row that it had, so BOOST stays on for as long as the clock
  // stays stopped after PRE was released.
  task automatic stop_in(input row_type row, input bit drop_en);
    time stopped_at;
    main.label = $sformatf("%s, clock stopped in %s%s", group, row.name(),
                           drop_en ? ", then EN low" : "");
    @(posedge clk);
    #(PERIOD / 3 + 7);
    drive_en(1'b1);
    wait (main.model.row == row);
    #(PERIOD / 8);
    clock_on = 0;
    stopped_at = $time;
    #(10 * PERIOD);
    expect_row(row);
    if (row == RELEASED && !drop_en)
      $display("note: with the clock stopped after PRE was released, BOOST is %b after %0.1f us",
               main.outputs[3], ($time - stopped_at) / 1e6);
    if (drop_en) begin
      drive_en(1'b0);
      #(PERIOD);
      expect_row(POWER_DOWN);
      clock_on = 1;
      #(PERIOD + 5);
    end
    else begin
      clock_on = 1;
      #(4 * PERIOD);
      expect_row(CONNECTED);
      power_down();
    end
  endtask

  task automatic clock_stops();
    begin_group($sformatf("clock stopped before EN rises, duty %0d%%", duty_percent));
    stop_before_en(1'b0);
    stop_before_en(1'b1);
    end_group();

    begin_group($sformatf("clock stopped during BOOSTL, duty %0d%%", duty_percent));
    stop_in(BIAS_ON, 0);
    stop_in(BIAS_ON, 1);
    end_group();

    begin_group($sformatf("clock stopped in the precharge hold, duty %0d%%", duty_percent));
    stop_in(HOLD, 0);
    stop_in(HOLD, 1);
    end_group();

    begin_group($sformatf("clock stopped during BOOST after PRE release, duty %0d%%", duty_percent));
    stop_in(RELEASED, 0);
    stop_in(RELEASED, 1);
    end_group();

    begin_group($sformatf("clock stopped after BOOST, before the gates close, duty %0d%%", duty_percent));
    stop_in(RUN, 0);
    stop_in(RUN, 1);
    end_group();
  endtask

  // EVERY CASE AT ONE DUTY
  task automatic all_cases(input int duty);
    duty_percent = duty;
    @(posedge clk);

    phase_sweep();
    glitches();
    falls_during("during BOOSTL", BIAS_ON, high_time);
    falls_during("in the precharge hold after BOOSTL ends", HOLD, PERIOD - high_time);
    falls_during("during BOOST after PRE release", RELEASED, high_time);
    falls_during("after BOOST, before the gates close", RUN, PERIOD - high_time);
    falls_during("with the gates closed", CONNECTED, high_time);
    reset_sweep();
    clock_stops();
  endtask

  // TIME ZERO
  // Nothing is driven yet, so every output shows the state that the simulator gives it.
  task automatic report_time_zero(input string name, input logic [9:0] value);
    int count = 0;
    for (int i = 0; i < 10; i++)
      if ($isunknown(value[i])) count++;
    $display("time zero, before any reset, %s: %s (%0d of 10 unknown)", name, main.image(value), count);
  endtask

  initial begin
    #0;
    report_time_zero("main", main.outputs);
    report_time_zero("reset_en_low_running", reset_en_low_running.outputs);
    report_time_zero("reset_en_low_stopped", reset_en_low_stopped.outputs);
    report_time_zero("reset_en_high_running", reset_en_high_running.outputs);
    report_time_zero("reset_en_high_stopped", reset_en_high_stopped.outputs);
  end

  // RESET TEST
  // RST_N falls at 1 ps, before any clock edge. The stopped clocks are held low with EN
  // low and high with EN high.
  initial begin
    reset_en_low_running.label   = "reset test, EN low, clock running";
    reset_en_low_stopped.label   = "reset test, EN low, clock stopped";
    reset_en_high_running.label  = "reset test, EN high, clock running";
    reset_en_high_stopped.label  = "reset test, EN high, clock stopped";
    #1;
    reset_rst_n = 4'b0000;
    reset_en = 4'b1100;
    #(PERIOD / 4);
    clk_held_low = 1'b0;
    clk_held_high = 1'b1;
    #(3 * PERIOD);
    reset_rst_n = 4'b1111;
    #(5 * PERIOD);
    reset_rst_n = 4'b0000;
    #(PERIOD);
    reset_rst_n = 4'b1111;
    #(PERIOD);
  end

  initial begin
    #(PERIOD / 4 + PERIOD / 8);
    forever begin
      free_clk = 1'b1;
      #(PERIOD / 2);
      free_clk = 1'b0;
      #(PERIOD - PERIOD / 2);
    end
  end

  task automatic report_pair(input string name, input int checks, input int failures, input int unknown);
    $display("case %-58s %7d checks %5d failed %3d unknown", name, checks, failures, unknown);
  endtask

  // WATCHDOG
  initial begin
    #(WATCHDOG);
    $display("WATCHDOG: the bench ran past %0d us and was stopped", WATCHDOG / 1000000);
    $fatal(1);
  end

  // MAIN SEQUENCE
  initial begin
    int checks, failures, unknown;
    row_type row;

    begin_group("reset with EN low, clock stopped");
    main.label = group;
    #1;
    en = 1'b0;
    rst_n = 1'b0;
    #1;
    clk = 1'b0;
    #(PERIOD / 2);
    rst_n = 1'b1;
    #(PERIOD / 2);
    end_group();

    begin_group("reset released, clock started, EN low");
    main.label = group;
    clock_on = 1;
    #(3 * PERIOD);
    expect_row(POWER_DOWN);
    end_group();

    all_cases(40);
    all_cases(60);
    all_cases(50);

    #(PERIOD);

    // SUMMARY
    report_pair(reset_en_low_running.label, reset_en_low_running.checks,
                reset_en_low_running.failures, reset_en_low_running.unknown_outputs);
    report_pair(reset_en_low_stopped.label, reset_en_low_stopped.checks,
                reset_en_low_stopped.failures, reset_en_low_stopped.unknown_outputs);
    report_pair(reset_en_high_running.label, reset_en_high_running.checks,
                reset_en_high_running.failures, reset_en_high_running.unknown_outputs);
    report_pair(reset_en_high_stopped.label, reset_en_high_stopped.checks,
                reset_en_high_stopped.failures, reset_en_high_stopped.unknown_outputs);

    for (int r = POWER_DOWN; r <= CONNECTED; r++) begin
      row = row_type'(r);
      $display("model row %s entered %0d times", row.name(), main.model.entries[r]);
      if (main.model.entries[r] == 0) bench_error($sformatf("the model never entered %s", row.name()));
    end
    $display("bench errors: %0d", bench_errors);

    checks = main.checks + reset_en_low_running.checks + reset_en_low_stopped.checks
           + reset_en_high_running.checks + reset_en_high_stopped.checks;
    failures = main.failures + reset_en_low_running.failures + reset_en_low_stopped.failures
             + reset_en_high_running.failures + reset_en_high_stopped.failures + bench_errors;
    unknown = main.unknown_outputs + reset_en_low_running.unknown_outputs
            + reset_en_low_stopped.unknown_outputs + reset_en_high_running.unknown_outputs
            + reset_en_high_stopped.unknown_outputs;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $display("end of the sequencer bench");
    $finish;
  end

endmodule
