module figure_tb;
  initial begin
    $display("FAIL cycle 12: WAKE 1, reference 0");
    $display("failures = 2");
    $finish;
  end
endmodule
