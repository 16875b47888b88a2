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
    localparam int GAIN_POINTS = 7;

    // parameters
    real vrefp, vrefn, temp_c, offset_v, comparator_offset_v, opamp_noise_v, frozen_i_v, frozen_s_v;
    real state_level [0:GAIN_POINTS-1];
    real state_gain [0:GAIN_POINTS-1];
    real cmp_cap [0:1];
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
    real inverse_gain [0:GAIN_POINTS-1];
    real error_at [0:GAIN_POINTS-1];
    real array_sigma [0:2];
    real sampler_sigma;
    real array_charge [0:2][0:1][0:15];
    real sampler_charge [0:1][0:15];
    real trim_charge [0:1][0:127];

    // state
    real out [0:1];
    real tracked [0:2];
    logic [3:0] array_code [0:2];
    real split_top [0:2][0:1];
    bit split_ready [0:2];
    int rotation;
    int noise_state;
    real spare;
    bit spare_ready;

    // replayed codes and the phase-end record, set and read by the testbench
    bit replay_on = 0;
    logic [3:0] replay_code;
    real phase_s_w, phase_i_w;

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
        names = '{"vrefp", "vrefn", "temp_c", "offset_v", "comparator_offset_v",
                  "opamp_noise_v", "frozen_i_v", "frozen_s_v", "noise_on", "seed"};
        for (int k = 1; k <= GAIN_POINTS; k++) begin
            names.push_back($sformatf("state_%0d", k));
            names.push_back($sformatf("gain_%0d", k));
        end
        for (int side = 0; side < 2; side++)
            for (int i = 3; i >= 0; i--)
                names.push_back($sformatf("cs_%s%0d", side_letter(side), i));
        names.push_back("cf_p");
        names.push_back("cf_n");
        names.push_back("c_sum");
        names.push_back("cmp_cap_p");
        names.push_back("cmp_cap_n");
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
        frozen_i_v = value_of("frozen_i_v");
        frozen_s_v = value_of("frozen_s_v");
        for (int k = 0; k < GAIN_POINTS; k++) begin
            state_level[k] = value_of($sformatf("state_%0d", k + 1));
            state_gain[k] = value_of($sformatf("gain_%0d", k + 1));
        end
        offset_v = value_of("offset_v");
        comparator_offset_v = value_of("comparator_offset_v");
        opamp_noise_v = value_of("opamp_noise_v");
        c_sum = value_of("c_sum");
        for (int side = 0; side < 2; side++) begin
            cf[side] = value_of($sformatf("cf_%s", side_letter(side)));
            cmp_cap[side] = value_of($sformatf("cmp_cap_%s", side_letter(side)));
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
        if (cf[SIDE_P] <= 0.0 || cf[SIDE_N] <= 0.0)
            fail($sformatf("%s: cf_p and cf_n must be positive", file));
        for (int k = 0; k < GAIN_POINTS; k++) begin
            if (state_gain[k] <= 0.0)
                fail($sformatf("%s: gain_%0d must be positive", file, k + 1));
            if (k > 0 && state_level[k] <= state_level[k - 1])
                fail($sformatf("%s: state_%0d must lie above state_%0d", file, k + 1, k));
        end
        if (state_level[0] > 0.0 || state_level[GAIN_POINTS - 1] < 0.0)
            fail($sformatf("%s: the states must span mid-scale", file));
        if (frozen_i_v < 0.0 || frozen_s_v < 0.0 || cmp_cap[SIDE_P] < 0.0 || cmp_cap[SIDE_N] < 0.0)
            fail($sformatf("%s: frozen_i_v, frozen_s_v, cmp_cap_p and cmp_cap_n must not be negative", file));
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
        fill_gain_table();
        for (int side = 0; side < 2; side++) begin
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

    // Between the states 1/A is linear in the output w, and the summing nodes carry
    // e(w), the integral of 1/A from mid-scale to w. The model holds e(w) / w for each side.
    task automatic fill_gain_table();
        real middle;
        for (int k = 0; k < GAIN_POINTS; k++)
            inverse_gain[k] = 1.0 / state_gain[k];
        error_at[0] = 0.0;
        for (int k = 1; k < GAIN_POINTS; k++)
            error_at[k] = error_at[k - 1]
                          + (inverse_gain[k - 1] + inverse_gain[k]) / 2.0 * (state_level[k] - state_level[k - 1]);
        middle = integral_to(0.0);
        for (int k = 0; k < GAIN_POINTS; k++)
            error_at[k] -= middle;
    endtask

    function automatic real integral_to(real w);
        int k = 0;
        real slope;
        if (w <= state_level[0])
            return error_at[0] + inverse_gain[0] * (w - state_level[0]);
        if (w >= state_level[GAIN_POINTS - 1])
            return error_at[GAIN_POINTS - 1] + inverse_gain[GAIN_POINTS - 1] * (w - state_level[GAIN_POINTS - 1]);
        while (w > state_level[k + 1])
            k++;
        slope = (inverse_gain[k + 1] - inverse_gain[k]) / (state_level[k + 1] - state_level[k]);
        return error_at[k] + (w - state_level[k]) * (inverse_gain[k] + slope * (w - state_level[k]) / 2.0);
    endfunction

    // 1/A for the summing node of each side at output w, so that the two sides together carry e(w)
    function automatic real error_ratio(real w);
        int k = 0;
        if (w == 0.0) begin
            while (k < GAIN_POINTS - 1 && state_level[k + 1] <= 0.0)
                k++;
            if (state_level[k] == 0.0 || k == GAIN_POINTS - 1)
                return inverse_gain[k];
            return inverse_gain[k] + (inverse_gain[k + 1] - inverse_gain[k]) * (0.0 - state_level[k])
                                     / (state_level[k + 1] - state_level[k]);
        end
        return integral_to(w) / w;
    endfunction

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
        real load_p = pair_load(first, second, SIDE_P) + cmp_cap[SIDE_P];
        real load_n = pair_load(first, second, SIDE_N) + cmp_cap[SIDE_N];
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

    // The gain at the old output sets the charge already on the summing nodes and the gain at
    // the new output the charge left there. The new output is found in two passes from its
    // value at infinite gain.
    task automatic transfer(real charge_p, real charge_n, real load_p, real load_n);
        real ratio = error_ratio(integrator());
        real held_p = out[SIDE_P] * (cf[SIDE_P] + (cf[SIDE_P] + c_sum) * ratio) + charge_p;
        real held_n = out[SIDE_N] * (cf[SIDE_N] + (cf[SIDE_N] + c_sum) * ratio) + charge_n;
        out[SIDE_P] = held_p / cf[SIDE_P];
        out[SIDE_N] = held_n / cf[SIDE_N];
        for (int pass = 0; pass < 2; pass++) begin
            ratio = error_ratio(integrator());
            out[SIDE_P] = held_p / (cf[SIDE_P] + (cf[SIDE_P] + load_p) * ratio);
            out[SIDE_N] = held_n / (cf[SIDE_N] + (cf[SIDE_N] + load_n) * ratio);
        end
    endtask

    // top-plate voltage of the pair at its split, where the comparator side keeps its own charge
    function automatic real pair_top(int first, int second, int side);
        return (array_charge[first][side][array_code[first]] + array_charge[second][side][array_code[second]]
                - sampled_charge(first, side) - sampled_charge(second, side))
               / (pair_load(first, second, side) + cmp_cap[side]);
    endfunction

    // the same for an array whose split the model did not see (reset, a set start), paired with
    // a copy of itself
    function automatic real lone_top(int a, int side);
        return (array_charge[a][side][array_code[a]] - sampled_charge(a, side))
               / (array_sum[a][side] + array_top[a][side] + cmp_cap[side] / 2.0);
    endfunction

    function automatic real dump_charge(int a, int side);
        return -(array_sum[a][side] + array_top[a][side]) * (split_ready[a] ? split_top[a][side] : lone_top(a, side));
    endfunction

    // The held array's top plates swap summing nodes in its dump, so its p-side groups charge
    // the n node and the other way round. Opamp noise on the summing nodes stays on the plates
    // that leave them at the end of the phase.
    task automatic dump(int first, int held);
        int second = (first + 1) % 3;
        real frozen = gaussian(frozen_s_v);
        real leaving_p, leaving_n;
        for (int side = 0; side < 2; side++) begin
            split_top[first][side] = pair_top(first, second, side);
            split_top[second][side] = split_top[first][side];
        end
        split_ready[first] = 1;
        split_ready[second] = 1;
        leaving_p = array_sum[first][SIDE_P] + array_top[first][SIDE_P] + array_sum[held][SIDE_N] + array_top[held][SIDE_N];
        leaving_n = array_sum[first][SIDE_N] + array_top[first][SIDE_N] + array_sum[held][SIDE_P] + array_top[held][SIDE_P];
        transfer(dump_charge(first, SIDE_P) + dump_charge(held, SIDE_N) - leaving_p * half(SIDE_P, frozen),
                 dump_charge(first, SIDE_N) + dump_charge(held, SIDE_P) - leaving_n * half(SIDE_N, frozen),
                 leaving_p + c_sum, leaving_n + c_sum);
    endtask

    // The trim's p-side plates reach the n summing node and its n-side plates the p node.
    task automatic integrate(real sampled, logic [3:0] c, logic [6:0] trim_code);
        real frozen = gaussian(frozen_i_v);
        real leaving_p = cs_sum[SIDE_P] + trim_sum[SIDE_N];
        real leaving_n = cs_sum[SIDE_N] + trim_sum[SIDE_P];
        transfer(cs_sum[SIDE_P] * half(SIDE_P, sampled) - sampler_charge[SIDE_P][c]
                 - (trim_charge[SIDE_N][trim_code] - trim_charge[SIDE_N][TRIM_IN_S]) - leaving_p * half(SIDE_P, frozen),
                 cs_sum[SIDE_N] * half(SIDE_N, sampled) - sampler_charge[SIDE_N][c]
                 - (trim_charge[SIDE_P][trim_code] - trim_charge[SIDE_P][TRIM_IN_S]) - leaving_n * half(SIDE_N, frozen),
                 leaving_p + c_sum, leaving_n + c_sum);
    endtask

    // clock

    task automatic reset_state();
        out[SIDE_P] = 0.0;
        out[SIDE_N] = 0.0;
        foreach (tracked[a]) begin
            tracked[a] = 0.0;
            array_code[a] = RESET_CODE;
            split_ready[a] = 0;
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
        split_ready[held] = 0;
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
        if (replay_on)
            result = replay_code;
        array_code[first] = result;
        array_code[second] = result;

        // phase S
        dump(first, held);
        phase_s_w = integrator();

        // phase I
        sampled = (cal_short ? 0.0 : x) + offset_v + gaussian(sampler_sigma);
        integrate(sampled, result, trim);
        phase_i_w = integrator();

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
