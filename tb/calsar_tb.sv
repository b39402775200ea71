// ============================================================================
// calsar_tb.sv : self-checking unit testbench of calsar
// ============================================================================
`timescale 1ns / 1ps

module calsar_tb;

    localparam real PERIOD     = 10000.0;
    localparam int  DONE_EDGE  = 89;
    localparam int  DECISIONS  = 6;
    localparam int  HOLD_EDGES = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic [5:0] trim;
    logic       cal;
    logic       strobe;
    logic       done;

    int  failures = 0;
    int  strobes = 0;
    int  edge_number = 0;
    int  strobe_edges [DECISIONS];
    real offset_lsb = 0.0;

    localparam int CASES = 19;

    calsar dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .trim   (trim),
        .cal    (cal),
        .strobe (strobe),
        .done   (done)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    always @(posedge clk) edge_number = edge_number + 1;

    // ---- behavioural comparator
    // The output sits offset_lsb above VCM and moves by one LSB a trim unit.
    // Like the SR latch of the comparator, cmp changes only as strobe rises.
    function automatic real output_lsb(input logic [5:0] code);
        real magnitude;
        magnitude = code[4:0];
        return code[5] ? offset_lsb - magnitude : offset_lsb + magnitude;
    endfunction

    always @(posedge strobe) begin
        if (clk !== 1'b0)
            fail("strobe rose away from a falling clock edge");
        if (strobes < DECISIONS)
            strobe_edges[strobes] = edge_number;
        strobes = strobes + 1;
        cmp <= (output_lsb(trim) > 0.0);
    end

    always @(negedge strobe)
        if (rst_n && clk !== 1'b1)
            fail("strobe fell away from a rising clock edge");

    // ---- cases and reference results
    // Icarus 12 cannot assign whole arrays, so the tables are functions.
    function automatic real offset_case(input int index);
        case (index)
            0:  return 0.0;
            1:  return 0.4;
            2:  return -0.4;
            3:  return 1.0;
            4:  return -1.0;
            5:  return 5.5;
            6:  return -5.5;
            7:  return 16.0;
            8:  return -16.0;
            9:  return 20.3;
            10: return -20.3;
            11: return 30.6;
            12: return -30.6;
            13: return 31.0;
            14: return -31.0;
            15: return 31.8;
            16: return -31.8;
            17: return 40.0;
            default: return -40.0;
        endcase
    endfunction

    // Rising edges after which the strobe rises: 26 settling cycles, then
    // waits of 14, 12, 11, 10 and 10 cycles, each plus its decision cycle.
    function automatic int expected_edge(input int index);
        case (index)
            0:  return 26;
            1:  return 41;
            2:  return 54;
            3:  return 66;
            4:  return 77;
            default: return 88;
        endcase
    endfunction

    function automatic int expected_code(input real offset);
        int magnitude;
        if (offset > 0.0) begin
            magnitude = $rtoi($ceil(offset)) - 1;
            if (magnitude > 31) magnitude = 31;
            return -magnitude;
        end
        magnitude = $rtoi($floor(-offset));
        if (magnitude > 31) magnitude = 31;
        return magnitude;
    endfunction

    function automatic int signed_code(input logic [5:0] code);
        int magnitude;
        magnitude = code[4:0];
        return code[5] ? -magnitude : magnitude;
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL offset %0.2f LSB: %s", offset_lsb, what);
    endtask

    // Icarus reports a concatenation as unknown, so the outputs are copied
    // into one vector first.
    task automatic check_known(input string when);
        logic [8:0] outputs;
        outputs = {trim, cal, strobe, done};
        if ($isunknown(outputs))
            fail({"unknown output ", when});
    endtask

    // ---- one calibration from reset
    // Reset is released half a cycle before rising edge 1, so done must rise
    // exactly at rising edge DONE_EDGE.
    task automatic calibrate(input real offset);
        int edge_count;
        int done_edge;
        logic [5:0] final_trim;

        offset_lsb = offset;
        rst_n = 1'b0;
        @(negedge clk);
        check_known("in reset");
        if (trim !== 6'd0 || cal !== 1'b1 || done !== 1'b0 || strobe !== 1'b0)
            fail("reset values");
        strobes = 0;
        edge_number = 0;
        rst_n = 1'b1;

        done_edge = 0;
        for (edge_count = 1; edge_count <= DONE_EDGE + 2; edge_count++) begin
            @(posedge clk);
            #1;
            check_known("during calibration");
            if (done && done_edge == 0)
                done_edge = edge_count;
            if (cal === done)
                fail("cal and done not complementary");
        end

        if (done_edge != DONE_EDGE)
            fail($sformatf("done at edge %0d, not %0d", done_edge, DONE_EDGE));
        if (strobes != DECISIONS)
            fail($sformatf("%0d strobes, not %0d", strobes, DECISIONS));
        else
            for (int index = 0; index < DECISIONS; index++)
                if (strobe_edges[index] != expected_edge(index))
                    fail($sformatf("strobe %0d after edge %0d, not %0d", index,
                                   strobe_edges[index], expected_edge(index)));
        if (signed_code(trim) != expected_code(offset))
            fail($sformatf("code %0d, not %0d", signed_code(trim),
                           expected_code(offset)));

        // the code holds and no strobe follows
        final_trim = trim;
        repeat (HOLD_EDGES) @(posedge clk);
        if (trim !== final_trim || !done || cal || strobes != DECISIONS)
            fail("code or state moved after done");
        $display("offset %6.2f LSB  code %3d  residual %5.2f LSB  done at edge %0d",
                 offset, signed_code(trim), output_lsb(trim), done_edge);
    endtask

    // ---- reset in the middle of a calibration
    task automatic reset_midway;
        offset_lsb = 12.4;
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (60) @(posedge clk);
        #(PERIOD / 4.0);
        rst_n = 1'b0;
        #1;
        check_known("after a reset midway");
        if (trim !== 6'd0 || cal !== 1'b1 || done !== 1'b0 || strobe !== 1'b0)
            fail("reset midway values");
    endtask

    initial begin
        // outputs must be known as soon as reset is asserted, before any clock
        #1 rst_n = 1'b0;
        #1 check_known("before the first clock edge");

        for (int index = 0; index < CASES; index++)
            calibrate(offset_case(index));
        reset_midway();
        calibrate(-12.4);

        $display("calsar_tb failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "calsar_tb failed");
        $finish;
    end

endmodule
