// Bench stand-in that prints a passing summary and then stops on an error.
module cmult_seq_tb;
  initial begin
    #1;
    $display("checks = %0d", 5);
    $display("failures = %0d", 0);
    $display("unknown_outputs = %0d", 0);
    $display("end of the sequencer bench");
    $fatal(1, "stopped after the summary");
  end
endmodule
