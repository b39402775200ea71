// ============================================================================
// tones_tb.sv : one input tone through the model, sampled
// ============================================================================
`timescale 1ns / 1ps

module tones_tb;

    localparam real PERIOD = 10000.0;
    localparam real VCM    = 0.6;
    localparam real PI     = 3.14159265358979323846;

    real  frequency_hz;
    real  amplitude;
    int   settle;
    int   record;

    logic clk = 1'b1;
    real  vin = VCM;
    real  vcm = VCM;
    real  vout;
    logic cmp;

    corlap dut (
        .VIN    (vin),
        .VOUT   (vout),
        .VCM    (vcm),
        .CLK    (clk),
        .CMP    (cmp),
        .TRIM5  (1'b0),
        .TRIM4  (1'b0),
        .TRIM3  (1'b0),
        .TRIM2  (1'b0),
        .TRIM1  (1'b0),
        .TRIM0  (1'b0),
        .CAL    (1'b0),
        .STROBE (1'b0)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // ---- stimulus and samples
    // The input is set in the middle of phase 2 to the tone's value at the
    // end of that phase, where the input branch takes its charge. Each line
    // holds that input and the output at the end of the next phase 1, which
    // is V3 after the same phase 2.
    initial begin
        if (!$value$plusargs("frequency=%f", frequency_hz) || !$value$plusargs("amplitude=%f", amplitude)
                || !$value$plusargs("settle=%d", settle) || !$value$plusargs("record=%d", record))
            $fatal(1, "tones_tb: give +frequency=HZ +amplitude=V +settle=N +record=N");

        for (int period = 0; period <= settle + record; period++) begin
            @(negedge clk);
            if (period > settle)
                $display("sample %0d %.15e %.15e", period - settle - 1, vin - vcm, vout - vcm);
            #(PERIOD / 4.0);
            vin = vcm + amplitude * $sin(2.0 * PI * frequency_hz * ($realtime + PERIOD / 4.0) * 1e-9);
        end
        $display("tones_tb finished");
        $finish;
    end

endmodule
