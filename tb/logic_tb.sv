// ============================================================================
// logic_tb.sv : self-checking calibration bench around the model
// ============================================================================
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD       = 10000.0;
    localparam real VCM          = 0.6;
    localparam int  CASES        = 22;
    localparam int  RESET_CYCLES = 40;
    localparam int  MAX_CYCLES   = 200;
    localparam int  AFTER_DONE   = 30;
    localparam int  END_CODE     = 31;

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

    int  failures = 0;
    real lsb;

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

    // ---- DC gains of the model's charge equations, full OTA gain
    // The loop's DC solution takes the sum of vos1's and the trim's charges
    // to V3 as -1 / (c12 c3d / c32 + c1d c23 / c21).
    function automatic real output_shift(input real charge);
        return -charge / (dut.c12 * dut.c3d / dut.c32 + dut.c1d * dut.c23 / dut.c21);
    endfunction

    function automatic real code_shift(input int code);
        real charge;
        charge = 0.0;
        for (int k = 0; k < 5; k++)
            if ((code < 0 ? -code : code) & (1 << k))
                charge += code < 0 ? dut.qdown[k] : dut.qup[k];
        return output_shift(charge);
    endfunction

    // vos1 that puts the output offset before trim at the given level,
    // with vos2 and vos3 as the parameter file has them
    function automatic real vos1_for(input real offset);
        real others;
        others = output_shift(dut.c1d * (dut.c21 + dut.c23) / dut.c21 * dut.vos2
                              - dut.c12 * (dut.c32 + dut.c3d) / dut.c32 * dut.vos3);
        return (offset - others) / output_shift(dut.c1in + dut.c12 + dut.c1d);
    endfunction

    // ---- cases: output offset before trim and comparator offset, in V
    function automatic real case_offset(input int index);
        case (index)
            0, 1:    return 0.0;
            2:       return lsb;
            3:       return -lsb;
            4:       return 0.4 * lsb;
            5:       return -0.4 * lsb;
            6, 18:   return 7.3 * lsb;
            7, 19:   return -7.3 * lsb;
            8:       return 16.4 * lsb;
            9:       return -16.4 * lsb;
            10, 16:  return 25e-3;
            11, 17:  return -25e-3;
            12:      return 30.6 * lsb;
            13:      return -30.6 * lsb;
            14, 20:  return 40e-3;
            default: return -40e-3;
        endcase
    endfunction

    function automatic real case_vcmp(input int index);
        case (index)
            1, 16, 20: return 0.8e-3;
            17, 21:    return -0.8e-3;
            18:        return -1.5e-3;
            19:        return 1.5e-3;
            default:   return 0.0;
        endcase
    endfunction

    function automatic int signed_code(input logic [5:0] code);
        return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // ---- one calibration
    // Reset holds code zero with the input shorted long enough for the
    // output to settle on its offset before trim, which is read as reset
    // is released.
    task automatic calibrate(input int index);
        real offset, vcmp, untrimmed, residual, limit;
        int  cycles, code, best, end_code;
        bit  beyond, passed;
        string check;

        offset = case_offset(index);
        vcmp = case_vcmp(index);
        rst_n = 1'b0;
        dut.vos1 = vos1_for(offset);
        dut.vcmp = vcmp;
        repeat (RESET_CYCLES) @(negedge clk);
        untrimmed = vout - vcm;
        rst_n = 1'b1;

        cycles = 0;
        while (done !== 1'b1 && cycles <= MAX_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        repeat (AFTER_DONE) @(negedge clk);
        residual = vout - vcm;
        code = $isunknown(trim) ? 999 : signed_code(trim);

        // best code over the whole range, with the bit charges of the file
        best = 0;
        for (int candidate = -END_CODE; candidate <= END_CODE; candidate++)
            if (magnitude(untrimmed + code_shift(candidate)) < magnitude(untrimmed + code_shift(best)))
                best = candidate;

        // Beyond an end, even the end code leaves the output on the side of
        // the comparator's threshold where it started. The limit takes 1 %
        // more than an LSB for the finite OTA gains, which the DC gains above
        // leave out.
        end_code = untrimmed > vcmp ? -END_CODE : END_CODE;
        beyond = (untrimmed > vcmp) == (untrimmed + code_shift(end_code) > vcmp);
        limit = 1.01 * lsb + magnitude(vcmp);
        passed = done === 1'b1 && cycles <= MAX_CYCLES
                 && (beyond ? code == end_code : magnitude(residual) <= limit);
        if (!passed)
            failures++;
        if (beyond)
            check = "end code";
        else
            check = $sformatf("limit %.3f mV", limit * 1e3);
        $display("case %2d  offset %8.3f mV  vcmp %5.2f mV  code %3d  best %3d  residual %7.3f mV  %-17s cycles %0d  %s",
                 index, untrimmed * 1e3, vcmp * 1e3, code, best, residual * 1e3, check, cycles,
                 passed ? "pass" : "FAIL");
    endtask

    initial begin
        rst_n = 1'b0;
        wait (dut.ready);
        lsb = magnitude(code_shift(1)) > magnitude(code_shift(-1)) ? magnitude(code_shift(1))
                                                                    : magnitude(code_shift(-1));
        $display("lsb %.4f mV up, %.4f mV down", code_shift(1) * 1e3, code_shift(-1) * 1e3);
        for (int index = 0; index < CASES; index++)
            calibrate(index);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
