// ============================================================================
// calibrate_tb.sv : model and calsar from reset to release
// ============================================================================
`timescale 1ns / 1ps

module calibrate_tb;

    localparam real PERIOD       = 10000.0;
    localparam real VCM          = 0.6;
    localparam int  RESET_CYCLES = 4;
    localparam int  MAX_CYCLES   = 400;
    localparam int  AFTER_DONE   = 30;

    logic       clk = 1'b1;
    logic       rst_n;
    real        vin = VCM;
    real        vcm = VCM;
    real        vout;
    logic       cmp;
    logic [5:0] trim;
    logic       cal;
    logic       strobe;
    logic       done;

    int  cycles;
    real residual;

    corlap dut (
        .VIN    (vin),
        .VOUT   (vout),
        .VCM    (vcm),
        .CLK    (clk),
        .CMP    (cmp),
        .TRIM5  (trim[5]),
        .TRIM4  (trim[4]),
        .TRIM3  (trim[3]),
        .TRIM2  (trim[2]),
        .TRIM1  (trim[1]),
        .TRIM0  (trim[0]),
        .CAL    (cal),
        .STROBE (strobe)
    );

    calsar logic_block (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .trim   (trim),
        .cal    (cal),
        .strobe (strobe),
        .done   (done)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    function automatic int signed_code(input logic [5:0] code);
        return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
    endfunction

    // ---- each decision, as the comparator gives it
    // CMP settles at the strobe's rising edge and VOUT holds through phase 1.
    // The model's noise sample of the decision is printed beside VOUT.
    always @(posedge strobe) begin
        #1;
        $display("decision cmp=%b vout_mv=%.6f noise_mv=%.6f", cmp, (vout - vcm) * 1e3, dut.draw * 1e3);
    end

    // ---- reset from time zero, released half a cycle before a rising edge
    initial begin
        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;

        cycles = 0;
        while (done !== 1'b1) begin
            @(posedge clk);
            #1;
            cycles++;
            if (cycles > MAX_CYCLES)
                $fatal(1, "calibrate_tb: no DONE within %0d cycles of reset release", MAX_CYCLES);
        end

        // VOUT holds through phase 1, so it is read at the phase's end
        repeat (AFTER_DONE) @(negedge clk);
        residual = (vout - vcm) * 1e3;
        if ($isunknown(trim) || residual != residual)
            $fatal(1, "calibrate_tb: unknown code or output after DONE");
        $display("residual_mv = %.6f", residual < 0.0 ? -residual : residual);
        $display("residual_signed_mv = %.6f", residual);
        $display("code = %0d", signed_code(trim));
        $display("cal_cycles = %0d", cycles);
        $finish;
    end

endmodule
