// Written for tests/test_wakeup_tb.py: a gated clock pulse that rises 0.9 ns late and so is high 9.1 ns, just
// over the 9 ns bound
`timescale 1ns / 1ps
module disturb;
    initial begin
        wait (wakeup_tb.tick == 20);
        @(negedge wakeup_tb.dut.gated_clock);
        #9.9 force wakeup_tb.dut.gated_clock = 1'b0;
        #1.0 release wakeup_tb.dut.gated_clock;
    end
endmodule
