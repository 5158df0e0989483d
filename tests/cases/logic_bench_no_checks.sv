module logic_bench;
  initial begin
    $display("checks = 0");
    $display("failures = 0");
    $finish;
  end
endmodule
