// Written for tests/test_wakeup_tb.py: RESET_B at SW rises 1.1 ns late, so it is high 1.1 ns less than a tick
// before RESTORE rises, just under the bound of a tick less 1 ns
`timescale 1ns / 1ps
module disturb;
    initial begin
        wait (wakeup_tb.tick == 10);
        @(posedge wakeup_tb.dut.reset_b);
        force wakeup_tb.dut.reset_b = 1'b0;
        #1.1 release wakeup_tb.dut.reset_b;
    end
endmodule
