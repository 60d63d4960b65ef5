`timescale 1ns / 1ps

module silent_tb;

    initial begin
        #10;
        $finish;
    end

endmodule
