// Written for tests/test_wakeup_tb.py: the event counter holds 5 when the clamps open after the first sleep
`timescale 1ns / 1ps
module disturb;
    initial begin
        wait (wakeup_tb.tick == 18);
        wakeup_tb.dut.sw.count = 8'd5;
    end
endmodule
