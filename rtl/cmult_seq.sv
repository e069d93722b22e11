// Wake-up sequencer of the capacitance multiplier.
module cmult_seq (
  input  logic clk,
  input  logic en,
  input  logic rst_n,
  output logic pd,
  output logic pd_n,
  output logic pre,
  output logic pre_n,
  output logic boost,    // IN replica
  output logic boost_n,
  output logic boostl,   // bias-line branches
  output logic boostl_n,
  output logic conn,     // array and base-capacitor gates closed
  output logic conn_n
);

  logic run_n;       // clears every flop while low
  logic bias_on;     // set at the first rising edge
  logic half;        // set at the falling edge after it
  logic released;    // set at the second rising edge
  logic boost_done;  // set at the falling edge after that
  logic connected;   // set at the rising edge after BOOST ends

  assign run_n = en & rst_n;

  // The flops alternate between the two clock edges, so every stage samples
  // data that settled half a period earlier and no stage can race its
  // neighbour on one edge.

  // BIAS ENABLE
  // The clear is released asynchronously to clk. A recovery violation here only
  // delays bias_on by a period, because the next stage samples it half a period
  // later.
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) bias_on <= 1'b0;
    else        bias_on <= 1'b1;

  always_ff @(negedge clk or negedge run_n)
    if (!run_n) half <= 1'b0;
    else        half <= bias_on;

  // PRECHARGE RELEASE
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) released <= 1'b0;
    else        released <= half;

  // BOOST END
  // The bias-line boost ends at the first falling edge, so the lines are back on
  // the reference when the quasi-floating gates are let go. The IN replica
  // outlasts the precharge by half a period, so a signal at PIN then moves IN by
  // only a thirtieth of what the input branch alone would let it.
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) boost_done <= 1'b0;
    else        boost_done <= released;

  // GATES CLOSE
  // The gates close a period after PRE is released, once IN has settled on the input branch
  // alone and the base capacitor's open plate has followed it through the bias-on keeper.
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) connected <= 1'b0;
    else        connected <= boost_done;

  // OUTPUTS
  // run_n gates conn directly, so that the gates open in the same step as EN or RST_N
  // falls, while PD still waits for its flop to clear and the IN clamp for its ramp.
  // run_n gates boost directly so that the flops clearing in either order on
  // power-down cannot pulse it.
  assign pd      = ~bias_on;
  assign pd_n    = bias_on;
  assign pre     = ~released;
  assign pre_n   = released;
  assign boost   = run_n & bias_on & ~boost_done;
  assign boost_n = ~boost;
  assign boostl   = run_n & bias_on & ~half;
  assign boostl_n = ~boostl;
  assign conn     = run_n & connected;
  assign conn_n   = ~conn;

endmodule
