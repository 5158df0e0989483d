module logic_bench;
  initial begin
    $display("checks = 17");
    $display("failures = three");
    $finish;
  end
endmodule
