module luazero_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  real        x,
    input  logic       cal_short,
    input  logic [6:0] trim,
    output logic [3:0] code,
    output real        w
);

    localparam int SIDE_P = 0;
    localparam int SIDE_N = 1;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI = 3.14159265358979323846;
    localparam logic [6:0] TRIM_IN_S = 7'd64;
    localparam logic [3:0] RESET_CODE = 4'd8;

    // parameters
    real vrefp, vrefn, temp_c, gain, offset_v, comparator_offset_v, opamp_noise_v;
    int noise_on, seed;
    real cs_cap [0:1][0:3];
    real cf [0:1];
    real c_sum;
    real array_cap [0:2][0:1][0:3];
    real array_top [0:2][0:1];
    real trim_cap [0:1][0:6];
    bit loaded = 0;

    // parameter table
    string names [$];
    real values [$];
    int counts [$];

    // sums and tables, filled by load_params
    real cs_sum [0:1];
    real array_sum [0:2][0:1];
    real trim_sum [0:1];
    real idle_load [0:1];
    real array_sigma [0:2];
    real sampler_sigma;
    real array_charge [0:2][0:1][0:15];
    real sampler_charge [0:1][0:15];
    real trim_charge [0:1][0:127];

    // state
    real out [0:1];
    real tracked [0:2];
    logic [3:0] array_code [0:2];
    int rotation;
    int noise_state;
    real spare;
    bit spare_ready;

    function automatic string side_letter(int side);
        return side == SIDE_P ? "p" : "n";
    endfunction

    function automatic string array_letter(int a);
        return a == 0 ? "a" : (a == 1 ? "b" : "c");
    endfunction

    function automatic void fail(string message);
        $display("model: %s", message);
        $fatal(1);
    endfunction

    // parameter file

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_number(string text);
        int i = 0;
        int digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            digits = 0;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return i == text.len();
    endfunction

    task automatic list_parameters();
        names = '{"vrefp", "vrefn", "temp_c", "gain", "offset_v", "comparator_offset_v",
                  "opamp_noise_v", "noise_on", "seed"};
        for (int side = 0; side < 2; side++)
            for (int i = 3; i >= 0; i--)
                names.push_back($sformatf("cs_%s%0d", side_letter(side), i));
        names.push_back("cf_p");
        names.push_back("cf_n");
        names.push_back("c_sum");
        for (int a = 0; a < 3; a++) begin
            for (int side = 0; side < 2; side++)
                for (int i = 3; i >= 0; i--)
                    names.push_back($sformatf("arr_%s_%s%0d", array_letter(a), side_letter(side), i));
            names.push_back($sformatf("arr_%s_top_p", array_letter(a)));
            names.push_back($sformatf("arr_%s_top_n", array_letter(a)));
        end
        for (int side = 0; side < 2; side++)
            for (int b = 6; b >= 0; b--)
                names.push_back($sformatf("trim_%s%0d", side_letter(side), b));
        values = {};
        counts = {};
        foreach (names[i]) begin
            values.push_back(0.0);
            counts.push_back(0);
        end
    endtask

    function automatic int find_parameter(string name);
        foreach (names[i])
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    function automatic real value_of(string name);
        return values[find_parameter(name)];
    endfunction

    task automatic load_params(input string file);
        int fd, fields, index, line_number;
        string line, name, text, extra;

        list_parameters();
        fd = $fopen(file, "r");
        if (fd == 0)
            fail($sformatf("cannot open parameter file %s", file));
        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            name = "";
            text = "";
            extra = "";
            fields = $sscanf(line, "%s %s %s", name, text, extra);
            if (fields <= 0 || name == "" || name[0] == "#")
                continue;
            if (fields != 2)
                fail($sformatf("%s:%0d: expected a name and one value", file, line_number));
            index = find_parameter(name);
            if (index < 0)
                fail($sformatf("%s:%0d: unknown parameter %s", file, line_number, name));
            if (counts[index] != 0)
                fail($sformatf("%s:%0d: %s given twice", file, line_number, name));
            if (!is_number(text))
                fail($sformatf("%s:%0d: %s is not a number: %s", file, line_number, name, text));
            values[index] = text.atoreal();
            counts[index] = 1;
        end
        $fclose(fd);
        foreach (names[i])
            if (counts[i] == 0)
                fail($sformatf("%s: missing parameter %s", file, names[i]));

        unpack_parameters(file);
    endtask

    task automatic unpack_parameters(input string file);
        vrefp = value_of("vrefp");
        vrefn = value_of("vrefn");
        temp_c = value_of("temp_c");
        gain = value_of("gain");
        offset_v = value_of("offset_v");
        comparator_offset_v = value_of("comparator_offset_v");
        opamp_noise_v = value_of("opamp_noise_v");
        c_sum = value_of("c_sum");
        for (int side = 0; side < 2; side++) begin
            cf[side] = value_of($sformatf("cf_%s", side_letter(side)));
            for (int i = 0; i < 4; i++)
                cs_cap[side][i] = value_of($sformatf("cs_%s%0d", side_letter(side), i));
            for (int b = 0; b < 7; b++)
                trim_cap[side][b] = value_of($sformatf("trim_%s%0d", side_letter(side), b));
            for (int a = 0; a < 3; a++) begin
                array_top[a][side] = value_of($sformatf("arr_%s_top_%s", array_letter(a), side_letter(side)));
                for (int i = 0; i < 4; i++)
                    array_cap[a][side][i] = value_of($sformatf("arr_%s_%s%0d", array_letter(a), side_letter(side), i));
            end
        end

        for (int side = 0; side < 2; side++) begin
            cs_sum[side] = group_sum(cs_cap[side][3], cs_cap[side][2], cs_cap[side][1], cs_cap[side][0]);
            trim_sum[side] = 0.0;
            for (int b = 0; b < 7; b++)
                trim_sum[side] += trim_cap[side][b];
            for (int a = 0; a < 3; a++)
                array_sum[a][side] = group_sum(array_cap[a][side][3], array_cap[a][side][2], array_cap[a][side][1],
                                               array_cap[a][side][0]);
        end

        // checks
        if (value_of("noise_on") != 0.0 && value_of("noise_on") != 1.0)
            fail($sformatf("%s: noise_on must be 0 or 1", file));
        if (value_of("seed") != $rtoi(value_of("seed")) || $abs(value_of("seed")) >= 2.0 ** 31)
            fail($sformatf("%s: seed must be a 32-bit integer", file));
        if (gain <= 0.0 || cf[SIDE_P] <= 0.0 || cf[SIDE_N] <= 0.0)
            fail($sformatf("%s: gain, cf_p and cf_n must be positive", file));
        if (vrefp <= vrefn)
            fail($sformatf("%s: vrefp must be above vrefn", file));
        if (temp_c <= -273.15 || opamp_noise_v < 0.0 || c_sum < 0.0)
            fail($sformatf("%s: temp_c, opamp_noise_v or c_sum out of range", file));
        for (int side = 0; side < 2; side++) begin
            if (cs_sum[side] <= 0.0)
                fail($sformatf("%s: the cs_%s groups must add up to a positive capacitance", file, side_letter(side)));
            for (int a = 0; a < 3; a++)
                if (array_sum[a][side] <= 0.0)
                    fail($sformatf("%s: the arr_%s_%s groups must add up to a positive capacitance", file,
                                   array_letter(a), side_letter(side)));
        end
        noise_on = $rtoi(value_of("noise_on"));
        seed = $rtoi(value_of("seed"));
        noise_state = seed;
        spare_ready = 0;

        fill_tables();
        loaded = 1;
    endtask

    // Icarus takes about a microsecond a statement and the sine record runs 32512 clocks, so
    // the bottom-plate charge of every code is tabulated here once.
    task automatic fill_tables();
        for (int side = 0; side < 2; side++) begin
            idle_load[side] = cf[side] * (1.0 + 1.0 / gain) + c_sum / gain;
            for (int c = 0; c < 16; c++) begin
                sampler_charge[side][c] = 0.0;
                for (int i = 0; i < 4; i++)
                    sampler_charge[side][c] += cs_cap[side][i] * level(side, c[i]);
                for (int a = 0; a < 3; a++) begin
                    array_charge[a][side][c] = 0.0;
                    for (int i = 0; i < 4; i++)
                        array_charge[a][side][c] += array_cap[a][side][i] * level(side, c[i]);
                end
            end
            for (int t = 0; t < 128; t++) begin
                trim_charge[side][t] = 0.0;
                for (int b = 0; b < 7; b++)
                    trim_charge[side][t] += trim_cap[side][b] * level(side, t[b]);
            end
        end
        for (int a = 0; a < 3; a++)
            array_sigma[a] = $sqrt(2.0 * kt() / array_sum[a][SIDE_P]);
        sampler_sigma = $sqrt(4.0 * kt() / cs_sum[SIDE_P]);
    endtask

    // levels

    function automatic real half(int side, real differential);
        return side == SIDE_P ? differential / 2.0 : -differential / 2.0;
    endfunction

    function automatic real level(int side, bit b);
        return half(side, b ? vrefp - vrefn : vrefn - vrefp);
    endfunction

    function automatic real nominal_level(int c);
        return (2.0 * c - 15.0) / 15.0 * (vrefp - vrefn);
    endfunction

    function automatic real group_sum(real c3, real c2, real c1, real c0);
        return c3 + c2 + c1 + c0;
    endfunction

    function automatic int first_array();
        return (3 - rotation) % 3;
    endfunction

    function automatic int held_array();
        return (first_array() + 2) % 3;
    endfunction

    function automatic real integrator();
        return out[SIDE_P] - out[SIDE_N];
    endfunction

    // noise

    function automatic real uniform();
        return ($unsigned($random(noise_state)) + 0.5) / 4294967296.0;
    endfunction

    // Box-Muller gives two normal values a draw, and the second is kept for the next call.
    function automatic real gaussian(real sigma);
        real radius, angle;
        if (!noise_on || sigma == 0.0)
            return 0.0;
        if (spare_ready) begin
            spare_ready = 0;
            return sigma * spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare = radius * $sin(angle);
        spare_ready = 1;
        return sigma * radius * $cos(angle);
    endfunction

    function automatic real kt();
        return BOLTZMANN * (temp_c + 273.15);
    endfunction

    // quantizer

    function automatic real sampled_charge(int a, int side);
        return array_sum[a][side] * half(side, tracked[a]);
    endfunction

    function automatic real pair_load(int first, int second, int side);
        return array_sum[first][side] + array_top[first][side] + array_sum[second][side] + array_top[second][side];
    endfunction

    function automatic logic [3:0] convert(int first, int second);
        real sampled_p = sampled_charge(first, SIDE_P) + sampled_charge(second, SIDE_P);
        real sampled_n = sampled_charge(first, SIDE_N) + sampled_charge(second, SIDE_N);
        real load_p = pair_load(first, second, SIDE_P);
        real load_n = pair_load(first, second, SIDE_N);
        real top_p, top_n;
        logic [3:0] result = 4'd0;
        logic [3:0] trial;
        for (int i = 3; i >= 0; i--) begin
            trial = result | (4'd1 << i);
            top_p = (array_charge[first][SIDE_P][trial] + array_charge[second][SIDE_P][trial] - sampled_p) / load_p;
            top_n = (array_charge[first][SIDE_N][trial] + array_charge[second][SIDE_N][trial] - sampled_n) / load_n;
            if (top_p - top_n < comparator_offset_v)
                result = trial;
        end
        return result;
    endfunction

    // charge transfer into each summing node

    task automatic transfer(int side, real charge, real load);
        out[side] = (out[side] * idle_load[side] + charge) / (cf[side] * (1.0 + 1.0 / gain) + load / gain);
    endtask

    function automatic real dump_charge(int a, int side);
        return array_sum[a][side] * half(side, tracked[a]) - array_charge[a][side][array_code[a]];
    endfunction

    // The held array's top plates swap summing nodes in its dump, so its p-side groups charge
    // the n node and the other way round.
    task automatic dump(int first, int held);
        for (int side = 0; side < 2; side++) begin
            int other = 1 - side;
            transfer(side, dump_charge(first, side) + dump_charge(held, other),
                     array_sum[first][side] + array_top[first][side] + array_sum[held][other] + array_top[held][other]
                     + c_sum);
        end
    endtask

    // The trim's p-side plates reach the n summing node and its n-side plates the p node.
    task automatic integrate(real sampled, logic [3:0] c, logic [6:0] trim_code);
        for (int side = 0; side < 2; side++) begin
            int other = 1 - side;
            transfer(side, cs_sum[side] * half(side, sampled) - sampler_charge[side][c]
                           - (trim_charge[other][trim_code] - trim_charge[other][TRIM_IN_S]),
                     cs_sum[side] + trim_sum[other] + c_sum);
        end
    endtask

    // clock

    task automatic reset_state();
        out[SIDE_P] = 0.0;
        out[SIDE_N] = 0.0;
        foreach (tracked[a]) begin
            tracked[a] = 0.0;
            array_code[a] = RESET_CODE;
        end
        rotation = 0;
        code <= 4'd0;
        w <= 0.0;
    endtask

    // The held array gets the highest code whose nominal level is at or below w0 - rprev, and
    // the tracked value that leaves it rprev above that level.
    task automatic set_start(input real w0, input real rprev);
        int held = held_array();
        int c = 0;
        if (!loaded)
            fail("set_start before load_params");
        for (int k = 1; k < 16; k++)
            if (nominal_level(k) <= w0 - rprev)
                c = k;
        out[SIDE_P] = w0 / 2.0;
        out[SIDE_N] = -w0 / 2.0;
        array_code[held] = c;
        tracked[held] = nominal_level(c) + rprev;
        w <= w0;
    endtask

    task automatic step();
        int first = first_array();
        int second = (first + 1) % 3;
        int held = held_array();
        real common, sampled;
        logic [3:0] result;

        if (!loaded)
            fail("clock before load_params");
        if ($isunknown(trim) || $isunknown(cal_short))
            fail("trim or cal_short is unknown at a clock");

        // tracking
        common = gaussian(opamp_noise_v);
        tracked[first] = integrator() + common + gaussian(array_sigma[first]);
        tracked[second] = integrator() + common + gaussian(array_sigma[second]);

        // conversion
        result = convert(first, second);
        array_code[first] = result;
        array_code[second] = result;

        // phase S
        dump(first, held);

        // phase I
        sampled = (cal_short ? 0.0 : x) + offset_v + gaussian(sampler_sigma);
        integrate(sampled, result, trim);

        rotation = (rotation + 1) % 3;
        code <= result;
        w <= integrator();
    endtask

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_state();
        else
            step();

endmodule
