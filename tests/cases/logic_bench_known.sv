module logic_bench;
  initial begin
    $display("FAIL at 20 ns: a failure the runner passes on");
    $display("checks = 17");
    $display("failures = 3");
    $finish;
  end
endmodule
