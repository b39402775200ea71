// ============================================================================
// corlap.sv : real-number model of the leapfrog filter
// ============================================================================
`timescale 1ns / 1ps

module corlap (
    input  var real VIN,
    output var real VOUT,
    input  var real VCM,
    input  logic    CLK,
    output logic    CMP,
    input  logic    TRIM5,
    input  logic    TRIM4,
    input  logic    TRIM3,
    input  logic    TRIM2,
    input  logic    TRIM1,
    input  logic    TRIM0,
    input  logic    CAL,
    input  logic    STROBE
);

    localparam int  COUNT = 31;
    localparam int  BITS  = 5;
    localparam real UNIT  = 1.0e6;     // $dist_normal's integer sigma

    // ---- parameters, named as in the parameter file
    real c1in, c12, c1d, c1i, c21, c23, c2i, c32, c3d, c3i;
    real gain1, gain2, gain3;
    real vos1, vos2, vos3;
    real left1, left2, left3;
    real vcmp;
    real qup   [BITS];
    real qdown [BITS];
    real vnoise;
    bit  ready = 1'b0;

    // ---- state, in volts from VCM
    real        v1 = 0.0;
    real        v2 = 0.0;
    real        v3 = 0.0;
    real        vin;
    logic [5:0] code = 6'd0;
    logic       shorted = 1'b1;

    // ---- decision noise
    integer seed;
    bit     seeded = 1'b0;
    real    draw = 0.0;

    // ---- parameter file
    function automatic string name_of(input int index);
        case (index)
            0:       return "c1in";
            1:       return "c12";
            2:       return "c1d";
            3:       return "c1i";
            4:       return "c21";
            5:       return "c23";
            6:       return "c2i";
            7:       return "c32";
            8:       return "c3d";
            9:       return "c3i";
            10:      return "gain1";
            11:      return "gain2";
            12:      return "gain3";
            13:      return "vos1";
            14:      return "vos2";
            15:      return "vos3";
            16:      return "left1";
            17:      return "left2";
            18:      return "left3";
            19:      return "vcmp";
            20:      return "qup0";
            21:      return "qup1";
            22:      return "qup2";
            23:      return "qup3";
            24:      return "qup4";
            25:      return "qdown0";
            26:      return "qdown1";
            27:      return "qdown2";
            28:      return "qdown3";
            29:      return "qdown4";
            30:      return "vnoise";
            default: return "";
        endcase
    endfunction

    function automatic int index_of(input string name);
        for (int index = 0; index < COUNT; index++)
            if (name_of(index) == name)
                return index;
        return -1;
    endfunction

    // Line text for messages, without its comment and line end
    function automatic string content(input string line);
        for (int position = 0; position < line.len(); position++)
            if (line[position] == "#" || line[position] == "\n" || line[position] == "\r")
                return line.substr(0, position - 1);
        return line;
    endfunction

    task automatic read_parameters;
        string path, line, text, name, word, extra;
        int    file, number, fields, index;
        real   value;
        real   values [COUNT];
        bit    seen [COUNT];
        string missing;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "corlap: no parameter file, give +params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "corlap: cannot open the parameter file %s", path);

        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            text = content(line);
            name = "";
            word = "";
            extra = "";
            fields = $sscanf(text, "%s %s %s", name, word, extra);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "corlap: %s:%0d: expected 'name value', got '%s'", path, number, text);
            index = index_of(name);
            if (index < 0)
                $fatal(1, "corlap: %s:%0d: unknown parameter %s", path, number, name);
            if (seen[index])
                $fatal(1, "corlap: %s:%0d: %s is given twice", path, number, name);
            extra = "";
            if ($sscanf(word, "%f%s", value, extra) != 1 || value != value || value - value != 0.0)
                $fatal(1, "corlap: %s:%0d: %s has no finite number: '%s'", path, number, name, word);
            values[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(file);

        missing = "";
        for (int index = 0; index < COUNT; index++)
            if (!seen[index])
                missing = {missing, " ", name_of(index)};
        if (missing != "")
            $fatal(1, "corlap: %s: missing%s", path, missing);

        c1in  = values[index_of("c1in")];
        c12   = values[index_of("c12")];
        c1d   = values[index_of("c1d")];
        c1i   = values[index_of("c1i")];
        c21   = values[index_of("c21")];
        c23   = values[index_of("c23")];
        c2i   = values[index_of("c2i")];
        c32   = values[index_of("c32")];
        c3d   = values[index_of("c3d")];
        c3i   = values[index_of("c3i")];
        gain1 = values[index_of("gain1")];
        gain2 = values[index_of("gain2")];
        gain3 = values[index_of("gain3")];
        vos1  = values[index_of("vos1")];
        vos2  = values[index_of("vos2")];
        vos3  = values[index_of("vos3")];
        left1 = values[index_of("left1")];
        left2 = values[index_of("left2")];
        left3 = values[index_of("left3")];
        vcmp  = values[index_of("vcmp")];
        for (int k = 0; k < BITS; k++) begin
            qup[k]   = values[index_of($sformatf("qup%0d", k))];
            qdown[k] = values[index_of($sformatf("qdown%0d", k))];
        end
        vnoise = values[index_of("vnoise")];

        if (c1in <= 0.0 || c12 <= 0.0 || c1d <= 0.0 || c1i <= 0.0 || c21 <= 0.0
                || c23 <= 0.0 || c2i <= 0.0 || c32 <= 0.0 || c3d <= 0.0 || c3i <= 0.0)
            $fatal(1, "corlap: %s: a capacitor is not above zero", path);
        if (gain1 <= 0.0 || gain2 <= 0.0 || gain3 <= 0.0)
            $fatal(1, "corlap: %s: an OTA gain is not above zero", path);
        if (left1 < 0.0 || left1 >= 1.0 || left2 < 0.0 || left2 >= 1.0 || left3 < 0.0 || left3 >= 1.0)
            $fatal(1, "corlap: %s: an unsettled share lies outside 0 to 1", path);
        if (vnoise < 0.0)
            $fatal(1, "corlap: %s: vnoise, the decision noise, is below zero", path);
        seeded = $value$plusargs("seed=%d", seed);
        ready = 1'b1;
    endtask

    initial read_parameters();

    // ---- trim
    // An unknown code gives NaN, so that it reaches VOUT and CMP and is not
    // read as zero.
    function automatic real trim_charge(input logic [5:0] trim);
        real total;
        if ($isunknown(trim))
            return 0.0 / 0.0;
        total = 0.0;
        for (int k = 0; k < BITS; k++)
            if (trim[k])
                total += trim[5] ? qdown[k] : qup[k];
        return total;
    endfunction

    // ---- charge balances
    // Each term is the charge that one branch draws from the summing node
    // over the integrating phase. The node sits at vos - out/gain with the
    // output at out, and held at vos - v/gain through the phase before. A
    // balance is zero where the OTA settles and is linear in out. Trim charge
    // enters with the sign of vos1's, so a charge that raises VOUT is negative.

    // integrator 1, phase 2: VIN, V2 and damping branches, non-delaying
    function automatic real balance1(input real out);
        real node, held, q_c1in, q_c12, q_c1d, q_c1i;
        node   = vos1 - out / gain1;
        held   = vos1 - v1 / gain1;
        q_c1in = c1in * (node - vin);
        q_c12  = c12  * (node - v2);
        q_c1d  = c1d  * (node - out);
        q_c1i  = c1i  * ((node - out) - (held - v1));
        return q_c1in + q_c12 + q_c1d + q_c1i + trim_charge(code);
    endfunction

    // integrator 2, phase 1: V1 and V3 branches, delaying, which followed
    // their inputs through phase 2 with the top plate on VCMI
    function automatic real balance2(input real out);
        real node, held, q_c21, q_c23, q_c2i;
        node  = vos2 - out / gain2;
        held  = vos2 - v2 / gain2;
        q_c21 = c21 * (node + v1);
        q_c23 = c23 * (node + v3);
        q_c2i = c2i * ((node - out) - (held - v2));
        return q_c21 + q_c23 + q_c2i;
    endfunction

    // integrator 3, phase 2: V2 and damping branches, non-delaying
    function automatic real balance3(input real out);
        real node, held, q_c32, q_c3d, q_c3i;
        node  = vos3 - out / gain3;
        held  = vos3 - v3 / gain3;
        q_c32 = c32 * (node - v2);
        q_c3d = c3d * (node - out);
        q_c3i = c3i * ((node - out) - (held - v3));
        return q_c32 + q_c3d + q_c3i;
    endfunction

    // output where a balance is zero
    function automatic real root(input real at_zero, input real at_one);
        return at_zero / (at_zero - at_one);
    endfunction

    // The output ends its phase the share left of its step short of the root
    function automatic real settle(input real start, input real target, input real left);
        return target + left * (start - target);
    endfunction

    // ---- input branch
    // CAL holds the branch on VCM; an unknown CAL gives NaN, as a code does
    assign vin = shorted === 1'b1 ? 0.0 : shorted === 1'b0 ? VIN - VCM : 0.0 / 0.0;

    // ---- phases
    // clk high is phase 1. The code and the input short are taken as phase 2
    // begins, since the code changes only at rising edges and holds for the
    // whole period that follows.

    always @(negedge CLK)
        if (ready) begin
            v2      <= settle(v2, root(balance2(0.0), balance2(1.0)), left2);
            code    <= {TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};
            shorted <= CAL;
        end

    always @(posedge CLK)
        if (ready) begin
            v1 <= settle(v1, root(balance1(0.0), balance1(1.0)), left1);
            v3 <= settle(v3, root(balance3(0.0), balance3(1.0)), left3);
        end

    assign VOUT = VCM + v3;

    // ---- comparator
    // The latch powers up low, and a NaN output leaves it unknown. Each
    // decision adds a fresh Gaussian sample of the output noise to VOUT.
    // The seed is needed only once a noisy decision is made, so that
    // benches without strobes run on fitted parameters as they are.
    initial CMP = 1'b0;

    function automatic real normal();
        return $dist_normal(seed, 0, int'(UNIT)) / UNIT;
    endfunction

    always @(posedge STROBE) begin
        if (vnoise > 0.0 && !seeded)
            $fatal(1, "corlap: vnoise is above zero, so give the noise seed as +seed=N");
        draw = vnoise > 0.0 ? vnoise * normal() : 0.0;
        CMP <= v3 == v3 ? v3 + draw > vcmp : 1'bx;
    end

endmodule
