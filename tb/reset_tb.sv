// ============================================================================
// reset_tb.sv : calsar outputs known after every reset
// ============================================================================
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD   = 10000.0;
    localparam real VCM      = 0.6;
    localparam int  RESETS   = 9;
    localparam int  HOLD     = 3;
    localparam int  MAX_DONE = 200;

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

    bit armed = 1'b0;
    int unknown_outputs = 0;
    int checks = 0;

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

    // ---- check of every output bit
    task automatic check(input string when);
        string names;
        names = "";
        for (int k = 0; k < 6; k++)
            if ($isunknown(trim[k])) begin
                names = {names, $sformatf(" trim[%0d]", k)};
                unknown_outputs++;
            end
        if ($isunknown(cal)) begin
            names = {names, " cal"};
            unknown_outputs++;
        end
        if ($isunknown(strobe)) begin
            names = {names, " strobe"};
            unknown_outputs++;
        end
        if ($isunknown(done)) begin
            names = {names, " done"};
            unknown_outputs++;
        end
        checks++;
        if (names != "")
            $display("unknown after reset, %s:%s", when, names);
    endtask

    // once reset has acted, just after every clock edge
    always @(clk)
        if (armed) begin
            #1;
            check($sformatf("%0.3f us", $realtime / 1000.0));
        end

    // ---- resets in the middle of a calibration
    // Rising edges after the release, and the delay after that edge at
    // which reset is asserted: on an edge, with strobe high, and between.
    function automatic int reset_edge(input int index);
        case (index)
            0:       return 3;
            1:       return 26;
            2:       return 26;
            3:       return 26;
            4:       return 41;
            5:       return 60;
            6:       return 88;
            7:       return 89;
            default: return 100;
        endcase
    endfunction

    function automatic real reset_delay(input int index);
        case (index)
            0:       return 2500.0;
            1:       return 0.0;
            2:       return 5000.0;
            3:       return 5001.0;
            4:       return 7500.0;
            5:       return 1.0;
            6:       return 5001.0;
            7:       return 0.0;
            default: return 2500.0;
        endcase
    endfunction

    task automatic release_reset;
        repeat (HOLD) @(negedge clk);
        rst_n = 1'b1;
    endtask

    initial begin
        // Reset from time zero acts before the first clock edge
        rst_n = 1'b0;
        #1;
        armed = 1'b1;
        check("at power-up, before the first clock edge");
        release_reset();

        for (int index = 0; index < RESETS; index++) begin
            repeat (reset_edge(index)) @(posedge clk);
            #(reset_delay(index));
            rst_n = 1'b0;
            #1;
            check($sformatf("%0d edges and %0.0f ns after release", reset_edge(index), reset_delay(index)));
            release_reset();
        end

        // one whole calibration after the last reset
        for (int edge_count = 0; edge_count < MAX_DONE && done !== 1'b1; edge_count++)
            @(posedge clk);
        #1;
        check("at the end of a whole calibration");
        if (done !== 1'b1)
            $display("no DONE within %0d cycles of the last release", MAX_DONE);
        $display("checks %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
