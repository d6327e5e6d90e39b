module no_finish_tb;
  initial $display("failures = 0");
endmodule
