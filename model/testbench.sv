// Runs the modulator one sample period a clock cycle. Reads +params and +drive, writes +record.

module model_testbench;

    localparam integer COUNT = 32;

    string names [0:COUNT-1];
    real values [0:COUNT-1];
    bit given [0:COUNT-1];

    real fs, vref;
    real cs1, cdac1, ci1, ng1, a1, ugf1, slew1, clip1;
    real cs2, cdac2, ci2, ng2, a2, ugf2, slew2, clip2;
    real cmp_offset, cmp_hysteresis;
    real trim_w0, trim_w1, trim_w2, trim_w3, trim_w4;
    real vos1, ktc_sigma, ota_sigma, ota_flicker, flicker_low_hz;
    integer trim_code, seed;
    logic [4:0] trim;

    // A longer line arrives in two pieces and fails as garbled. A wider vector slows every period.
    reg [8*256-1:0] buffer;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    real x = 0.0;
    integer chop = 1;
    logic bs;
    real v1, v2;

    modulator dut (.*);

    // Icarus 12 takes neither an array literal of strings nor $fgets into a string, so the names are
    // set one by one and lines are read into a vector first.
    task automatic list_names;
        names[0] = "fs";
        names[1] = "vref";

        names[2] = "cs1";
        names[3] = "cdac1";
        names[4] = "ci1";
        names[5] = "ng1";
        names[6] = "a1";
        names[7] = "ugf1";
        names[8] = "slew1";
        names[9] = "clip1";

        names[10] = "cs2";
        names[11] = "cdac2";
        names[12] = "ci2";
        names[13] = "ng2";
        names[14] = "a2";
        names[15] = "ugf2";
        names[16] = "slew2";
        names[17] = "clip2";

        names[18] = "cmp_offset";
        names[19] = "cmp_hysteresis";

        names[20] = "trim_code";
        names[21] = "trim_w0";
        names[22] = "trim_w1";
        names[23] = "trim_w2";
        names[24] = "trim_w3";
        names[25] = "trim_w4";

        names[26] = "vos1";
        names[27] = "ktc_sigma";
        names[28] = "ota_sigma";
        names[29] = "ota_flicker";
        names[30] = "flicker_low_hz";
        names[31] = "seed";
    endtask

    function automatic integer find(input string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    function automatic real param(input string name);
        return values[find(name)];
    endfunction

    function automatic bit is_integer(input string name);
        return name == "trim_code" || name == "seed";
    endfunction

    task automatic load(input string path);
        integer file, index, line_number, fields, count;
        string line, name, token, rest;
        real value;
        integer whole;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(buffer, file)) begin
            line = string'(buffer);
            line_number++;
            name = "";
            token = "";
            rest = "";
            fields = $sscanf(line, "%s %s %s", name, token, rest);
            if (fields != 2)
                $fatal(1, "model: %s line %0d: expected a name and a value", path, line_number);
            index = find(name);
            if (index < 0)
                $fatal(1, "model: %s line %0d: unknown parameter %s", path, line_number, name);
            if (given[index])
                $fatal(1, "model: %s line %0d: %s given twice", path, line_number, name);

            // A trailing field after the number means it did not parse whole (1.2x, 3.5 for an integer).
            rest = "";
            if (is_integer(name)) begin
                count = $sscanf(token, "%d%s", whole, rest);
                value = whole;
            end else begin
                count = $sscanf(token, "%f%s", value, rest);
            end
            if (count != 1)
                $fatal(1, "model: %s line %0d: %s value %s is not a number", path, line_number, name, token);
            values[index] = value;
            given[index] = 1'b1;
        end
        $fclose(file);

        for (int i = 0; i < COUNT; i++)
            if (!given[i])
                $fatal(1, "model: %s: parameter %s is missing", path, names[i]);
    endtask

    task automatic require_positive(input string name);
        if (!(param(name) > 0.0))
            $fatal(1, "model: %s must be positive, not %g", name, param(name));
    endtask

    task automatic require_not_negative(input string name);
        if (param(name) < 0.0)
            $fatal(1, "model: %s must not be negative, not %g", name, param(name));
    endtask

    initial begin : run
        string params_path, drive_path, record_path, line, rest;
        integer drive, record, periods, fields, state;
        real input_volts;

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "model: no +params=FILE");
        if (!$value$plusargs("drive=%s", drive_path))
            $fatal(1, "model: no +drive=FILE");
        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "model: no +record=FILE");

        list_names();

        // parameters; the first 18 names are the clock, reference, capacitors and OTAs
        load(params_path);
        for (int i = 0; i < 18; i++)
            require_positive(names[i]);
        require_not_negative("cmp_hysteresis");
        require_not_negative("ktc_sigma");
        require_not_negative("ota_sigma");
        require_not_negative("ota_flicker");
        if (param("ota_flicker") > 0.0) begin
            require_positive("flicker_low_hz");
            if (param("flicker_low_hz") >= param("fs") / 2.0)
                $fatal(1, "model: flicker_low_hz must lie below fs/2");
        end
        if (param("trim_code") < -16 || param("trim_code") > 15)
            $fatal(1, "model: trim_code %0d lies outside -16 to 15", $rtoi(param("trim_code")));

        fs = param("fs");
        vref = param("vref");
        cs1 = param("cs1");
        cdac1 = param("cdac1");
        ci1 = param("ci1");
        ng1 = param("ng1");
        a1 = param("a1");
        ugf1 = param("ugf1");
        slew1 = param("slew1");
        clip1 = param("clip1");
        cs2 = param("cs2");
        cdac2 = param("cdac2");
        ci2 = param("ci2");
        ng2 = param("ng2");
        a2 = param("a2");
        ugf2 = param("ugf2");
        slew2 = param("slew2");
        clip2 = param("clip2");
        cmp_offset = param("cmp_offset");
        cmp_hysteresis = param("cmp_hysteresis");
        trim_code = $rtoi(param("trim_code"));
        trim = trim_code[4:0];
        trim_w0 = param("trim_w0");
        trim_w1 = param("trim_w1");
        trim_w2 = param("trim_w2");
        trim_w3 = param("trim_w3");
        trim_w4 = param("trim_w4");
        vos1 = param("vos1");
        ktc_sigma = param("ktc_sigma");
        ota_sigma = param("ota_sigma");
        ota_flicker = param("ota_flicker");
        flicker_low_hz = param("flicker_low_hz");
        seed = $rtoi(param("seed"));

        drive = $fopen(drive_path, "r");
        if (drive == 0)
            $fatal(1, "model: cannot open drive file %s", drive_path);
        record = $fopen(record_path, "w");
        if (record == 0)
            $fatal(1, "model: cannot write record file %s", record_path);

        // reset pulse: v1 = v2 = 0 and BS low, noise sources started on release
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;

        // one line of the drive a period; the record holds the state that the period starts from
        periods = 0;
        while ($fgets(buffer, drive)) begin
            line = string'(buffer);
            periods++;
            rest = "";
            fields = $sscanf(line, "%f %d %s", input_volts, state, rest);
            if (fields != 2 || (state != 1 && state != -1))
                $fatal(1, "model: %s line %0d: expected the input in volts and a chop state of 1 or -1", drive_path, periods);
            x = input_volts;
            chop = state;
            $fwrite(record, "%0d %.16e %.16e\n", bs, v1, v2);
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            #1;
        end
        if (periods == 0)
            $fatal(1, "model: drive file %s is empty", drive_path);
        $fclose(drive);
        $fclose(record);
        $finish;
    end

endmodule
