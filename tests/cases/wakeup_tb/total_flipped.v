// Written for tests/test_wakeup_tb.py: bit 4 of SW's total reads inverted while SAVE is high
`timescale 1ns / 1ps
module disturb;
    reg [7:0] flipped;
    initial begin
        @(posedge wakeup_tb.dut.save_vddl);
        flipped = wakeup_tb.dut.total_sw ^ 8'h10;
        force wakeup_tb.dut.total_sw = flipped;
        @(negedge wakeup_tb.clk32);
        #1.0 release wakeup_tb.dut.total_sw;
    end
endmodule
