// Bench stand-in that prints a known summary.
module cmult_seq_tb;
  initial begin
    #1;
    $display("case known summary                 5 checks     3 failed   2 unknown");
    $display("checks = %0d", 5);
    $display("failures = %0d", 3);
    $display("unknown_outputs = %0d", 2);
    $display("end of the sequencer bench");
    $finish;
  end
endmodule
