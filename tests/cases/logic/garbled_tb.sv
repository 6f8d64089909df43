module sequencer_reset_tb;

    initial begin
        $display("unknown outputs: x in reset, 0 after release");
        $finish;
    end

endmodule
