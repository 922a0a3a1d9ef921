// Wake-up sequencer of the test case.

module sawrx_wake #(
    parameter int WAKE_CYCLES = 40
) ();
endmodule
