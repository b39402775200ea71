// ============================================================================
// calsar.sv : offset calibration SAR sequencer
// ============================================================================
// A whole-nanosecond precision lets the co-simulation accept a step that
// ngspice takes back by up to 1 ns. At 1 ps, a 1.7 ps take-back after a
// rejected step stopped one power-up record with a time reversal.
`timescale 1ns / 1ns

module calsar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       cal,
    output logic       strobe,
    output logic       done
);

    // ---- settling waits, in cycles
    // Sized from the B4 steps of the power-up records at tt and slow, which
    // overshoot by 12 % five periods after the code changes and ring down to
    // 1.3 % after 11. Each wait leaves the steps made so far, summed at their
    // worst signs, within 0.1 LSB at its decision (0.078, 0.076, 0.053 and
    // 0.065 LSB for B4 to B1). B0 waits as long as B1, since six cycles read
    // its step near the peak of its overshoot and its decision went the wrong
    // way on an offset 0.03 LSB from the threshold. SETTLE covers the
    // power-up transient, which stays 0.1 LSB off its final value for 23
    // periods after reset at the fast corner.
    localparam logic [5:0] SETTLE = 6'd26;
    localparam logic [5:0] WAIT4  = 6'd14;
    localparam logic [5:0] WAIT3  = 6'd12;
    localparam logic [5:0] WAIT2  = 6'd11;
    localparam logic [5:0] WAIT1  = 6'd10;
    localparam logic [5:0] WAIT0  = 6'd10;

    logic [5:0] count;
    logic [2:0] bit_index;
    logic       sign;
    logic [4:0] bits;
    logic       due;
    logic       strobe_set;
    logic       strobe_clear;

    // A decision is due on the rising edge after the count reaches zero
    assign due = (count == 6'd0) && !done;

    function automatic logic [5:0] wait_for(input logic [2:0] index);
        case (index)
            3'd4:    wait_for = WAIT4;
            3'd3:    wait_for = WAIT3;
            3'd2:    wait_for = WAIT2;
            3'd1:    wait_for = WAIT1;
            default: wait_for = WAIT0;
        endcase
    endfunction

    // ---- sequence
    // bit_index 5 is the sign decision, 4 to 0 the bits B4 to B0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count     <= SETTLE;
            bit_index <= 3'd5;
            sign      <= 1'b0;
            bits      <= 5'd0;
            cal       <= 1'b1;
            done      <= 1'b0;
        end else if (due) begin
            if (bit_index == 3'd5) begin
                sign    <= cmp;
                bits[4] <= 1'b1;
                count   <= wait_for(3'd4);
            end else begin
                // drop the bit once the output has crossed VCM
                if (cmp != sign)
                    bits[bit_index] <= 1'b0;
                if (bit_index != 3'd0) begin
                    bits[bit_index - 3'd1] <= 1'b1;
                    count <= wait_for(bit_index - 3'd1);
                end else begin
                    cal  <= 1'b0;
                    done <= 1'b1;
                end
            end
            bit_index <= bit_index - 3'd1;
        end else if (!done) begin
            count <= count - 6'd1;
        end
    end

    // ---- comparator strobe
    // The strobe rises at the end of phase 1 (falling edge) and falls at the
    // rising edge where cmp is sampled. A falling-edge register sets it and a
    // rising-edge register clears it. Only one of them changes at any edge,
    // so the gate that joins them cannot glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe_set <= 1'b0;
        else
            strobe_set <= due;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe_clear <= 1'b0;
        else
            strobe_clear <= strobe_set;
    end

    assign strobe = strobe_set && !strobe_clear;

    assign trim = {sign, bits};

endmodule
