`timescale 1ns / 1ps

module luazero_model_tb;

    localparam real HALF_PERIOD = 156.25;
    localparam real PI = 3.14159265358979323846;

    logic clk = 0;
    logic rst_n;
    logic cal_short = 0;
    logic [6:0] trim = 7'd64;
    real x = 0.0;
    logic [3:0] code;
    real w;

    luazero_loop loop (
        .clk(clk),
        .rst_n(rst_n),
        .x(x),
        .cal_short(cal_short),
        .trim(trim),
        .code(code),
        .w(w)
    );

    string params_file, out_file, mode;
    string record_file;
    int record_fd;
    logic [3:0] replayed [$];
    real restart_w0 [$];
    real restart_rprev [$];
    int settle, clocks, periods, total, fd;
    real amplitude, dc;

    function automatic void fail(string message);
        $display("model: %s", message);
        $fatal(1);
    endfunction

    // plusargs

    function automatic bit given(string name);
        string text;
        return $value$plusargs({name, "=%s"}, text);
    endfunction

    function automatic string text_arg(string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            fail($sformatf("+%s= is required", name));
        return text;
    endfunction

    function automatic real real_arg(string name, real default_value);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            return default_value;
        if (!loop.is_number(text))
            fail($sformatf("+%s=%s is not a number", name, text));
        return text.atoreal();
    endfunction

    function automatic int count_arg(string name, int default_value);
        string text;
        real value;
        if (!$value$plusargs({name, "=%s"}, text))
            return default_value;
        value = loop.is_number(text) ? text.atoreal() : -1.0;
        if (value < 0.0 || value != $rtoi(value) || value >= 2.0 ** 31)
            fail($sformatf("+%s=%s is not a count", name, text));
        return $rtoi(value);
    endfunction

    // codes to replay, one a line, each a whole number from 0 to 15
    task automatic read_codes(input string file);
        int replay_fd, line_number, value;
        string line, text, extra;
        replay_fd = $fopen(file, "r");
        if (replay_fd == 0)
            fail($sformatf("cannot open replay file %s", file));
        line_number = 0;
        while ($fgets(line, replay_fd)) begin
            line_number++;
            text = "";
            extra = "";
            if ($sscanf(line, "%s %s", text, extra) != 1)
                fail($sformatf("%s:%0d: expected one code", file, line_number));
            value = text.atoi();
            if (!loop.is_number(text) || $sformatf("%0d", value) != text || value < 0 || value > 15)
                fail($sformatf("%s:%0d: %s is not a code from 0 to 15", file, line_number, text));
            replayed.push_back(value);
        end
        $fclose(replay_fd);
    endtask

    // start states, one a line: the integrator output and the held residue
    task automatic read_restarts(input string file);
        int restart_fd, line_number;
        string line, w0_text, rprev_text, extra;
        restart_fd = $fopen(file, "r");
        if (restart_fd == 0)
            fail($sformatf("cannot open restart file %s", file));
        line_number = 0;
        while ($fgets(line, restart_fd)) begin
            line_number++;
            w0_text = "";
            rprev_text = "";
            extra = "";
            if ($sscanf(line, "%s %s %s", w0_text, rprev_text, extra) != 2
                    || !loop.is_number(w0_text) || !loop.is_number(rprev_text))
                fail($sformatf("%s:%0d: expected two numbers", file, line_number));
            restart_w0.push_back(w0_text.atoreal());
            restart_rprev.push_back(rprev_text.atoreal());
        end
        $fclose(restart_fd);
    endtask

    function automatic real input_at(int n);
        if (mode == "sine")
            return amplitude * $sin(2.0 * PI * periods * n / clocks);
        return dc;
    endfunction

    initial begin
        int trim_code, shorted;

        rst_n = 0;

        params_file = text_arg("params");
        out_file = text_arg("out");
        mode = text_arg("mode");
        if (mode == "sine") begin
            clocks = count_arg("clocks", 32000);
            settle = count_arg("settle", 512);
            periods = count_arg("periods", 91);
            amplitude = 0.6 * 10.0 ** (real_arg("dbfs", -4.0) / 20.0);
        end else if (mode == "dc") begin
            if (!given("x") || !given("clocks"))
                fail("+x= and +clocks= are required in dc mode");
            dc = real_arg("x", 0.0);
            clocks = count_arg("clocks", 0);
            settle = 0;
        end else begin
            fail($sformatf("+mode=%s is neither sine nor dc", mode));
        end
        if (clocks == 0)
            fail("+clocks= must be at least 1");
        trim_code = count_arg("trim", 64);
        shorted = count_arg("cal_short", 0);
        if (trim_code > 127 || shorted > 1)
            fail("+trim= must be 0 to 127 and +cal_short= 0 or 1");
        trim = trim_code;
        cal_short = shorted;
        total = settle + clocks;

        loop.load_params(params_file);

        // +replay= gives the code of every clock, settling clocks included
        if (given("replay")) begin
            read_codes(text_arg("replay"));
            if (replayed.size() != total)
                fail($sformatf("the replay file holds %0d codes, the run takes %0d clocks", replayed.size(), total));
        end
        // +restarts= starts every clock afresh, settling clocks included
        if (given("restarts")) begin
            read_restarts(text_arg("restarts"));
            if (restart_w0.size() != total)
                fail($sformatf("the restart file holds %0d states, the run takes %0d clocks", restart_w0.size(), total));
        end
        if (given("record")) begin
            record_file = text_arg("record");
            record_fd = $fopen(record_file, "w");
            if (record_fd == 0)
                fail($sformatf("cannot write %s", record_file));
        end
        fd = $fopen(out_file, "w");
        if (fd == 0)
            fail($sformatf("cannot write %s", out_file));

        // +w0= and +rprev= replace the reset state, and the one left out counts as 0
        #HALF_PERIOD rst_n = 1;
        if (given("w0") || given("rprev"))
            loop.set_start(real_arg("w0", 0.0), real_arg("rprev", 0.0));

        // clock n converts at its rising edge, and its code is read at the falling edge
        for (int n = 0; n < total; n++) begin
            x = input_at(n);
            if (replayed.size() > 0) begin
                loop.replay_on = 1;
                loop.replay_code = replayed[n];
            end
            if (restart_w0.size() > 0)
                loop.set_start(restart_w0[n], restart_rprev[n]);
            #HALF_PERIOD clk = 1;
            #HALF_PERIOD clk = 0;
            if (n >= settle)
                $fdisplay(fd, "%0d", code);
            if (n >= settle && record_fd != 0)
                $fdisplay(record_fd, "%0d %.15e %.15e", code, loop.phase_s_w, loop.phase_i_w);
        end

        $fclose(fd);
        if (record_fd != 0)
            $fclose(record_fd);
        $display("model: wrote %0d codes", clocks);
        $finish;
    end

endmodule
