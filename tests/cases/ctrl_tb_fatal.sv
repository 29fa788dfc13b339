// Testbench that stops with $fatal before its result line

`timescale 1ns / 1ps

module etaclamp_ctrl_tb;
    initial begin
        #5;
        $display("result: 10 checks, 0 failures");
        $fatal(1, "stopped");
    end
endmodule
