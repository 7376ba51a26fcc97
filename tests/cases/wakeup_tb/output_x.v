// Written for tests/test_wakeup_tb.py: one bit of the total is x across a mid-tick sample in an active window
`timescale 1ns / 1ps
module disturb;
    initial begin
        wait (wakeup_tb.tick == 20);
        @(posedge wakeup_tb.clk32);
        force wakeup_tb.total[2] = 1'bx;
        @(posedge wakeup_tb.clk32);
        release wakeup_tb.total[2];
    end
endmodule
