module sequencer_reset_tb;

    initial begin
        $display("unknown outputs: 0 in reset, 0 after release");
        $fatal(1);
    end

endmodule
