// ascfbosc real-number model
`timescale 1ns/1ps

module ascfbosc_rnm (
    input  logic       en, test_en, ref_clk, start, rst_n,
    output real        envelope_v,
    output real        f_osc_hz,
    output logic       div8,
    output logic       osc_ok,
    output logic [7:0] count,
    output logic       done
);

    localparam real PI = 3.141592653589793;
    localparam int  PARAMETERS = 22;

    // parameters, read from +params=FILE at time zero
    real time_step_ns;
    real bias_delay_ns;
    real arm_delay_ns;
    real loop_gain;
    real loaded_q;
    real steady_amplitude_v;
    real compression_exponent;
    real noise_amplitude_v;
    real fbar_fs_hz;
    real fbar_cx_f;
    real fbar_c0_f;
    real bond_inductance_h;
    real c1_mim_f;
    real c1_other_f;
    real c2_mim_f;
    real c2_other_f;
    real c_across_f;
    real c1_tolerance;
    real c2_tolerance;
    real threshold_v;
    real detect_delay_ns;
    real prescaler_sensitivity_v;

    real pull_ppm;
    real omega;
    real c1_loaded;
    real c2_loaded;
    real c_series;
    real c_seen;
    real c_total;
    real ring_tau_ns;
    real growth_tau_ns;
    real gain;
    real amplitude_sq;
    real enable_time;
    real above_since;
    real carrier_phase;
    int  carrier_cycles;
    bit  core_on;
    bit  armed;
    bit  ready = 1'b0;

    // Index of a parameter by name, or -1
    function automatic int parameter_index(string name);
        if (name == "time_step_ns") return 0;
        if (name == "bias_delay_ns") return 1;
        if (name == "arm_delay_ns") return 2;
        if (name == "loop_gain") return 3;
        if (name == "loaded_q") return 4;
        if (name == "steady_amplitude_v") return 5;
        if (name == "compression_exponent") return 6;
        if (name == "noise_amplitude_v") return 7;
        if (name == "fbar_fs_hz") return 8;
        if (name == "fbar_cx_f") return 9;
        if (name == "fbar_c0_f") return 10;
        if (name == "bond_inductance_h") return 11;
        if (name == "c1_mim_f") return 12;
        if (name == "c1_other_f") return 13;
        if (name == "c2_mim_f") return 14;
        if (name == "c2_other_f") return 15;
        if (name == "c_across_f") return 16;
        if (name == "c1_tolerance") return 17;
        if (name == "c2_tolerance") return 18;
        if (name == "threshold_v") return 19;
        if (name == "detect_delay_ns") return 20;
        if (name == "prescaler_sensitivity_v") return 21;
        return -1;
    endfunction

    // Read one name and value a line; anything else stops the run
    task automatic read_parameters();
        string path;
        string line;
        string name;
        string rest;
        int    file;
        int    fields;
        int    number = 0;
        bit    blank;
        int    index;
        real   value;
        bit [PARAMETERS-1:0] seen = '0;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "ascfbosc_rnm: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ascfbosc_rnm: cannot open %s", path);
        while ($fgets(line, file) > 0) begin
            number++;
            for (int i = 0; i < line.len(); i++) begin
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            end
            blank = 1'b1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
                    blank = 1'b0;
            if (blank)
                continue;
            name = "";
            rest = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields != 2)
                $fatal(1, "ascfbosc_rnm: %s line %0d is not 'name value': %s", path, number, line);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "ascfbosc_rnm: %s line %0d: unknown parameter %s", path, number, name);
            seen[index] = 1'b1;
            case (index)
                0: time_step_ns = value;
                1: bias_delay_ns = value;
                2: arm_delay_ns = value;
                3: loop_gain = value;
                4: loaded_q = value;
                5: steady_amplitude_v = value;
                6: compression_exponent = value;
                7: noise_amplitude_v = value;
                8: fbar_fs_hz = value;
                9: fbar_cx_f = value;
                10: fbar_c0_f = value;
                11: bond_inductance_h = value;
                12: c1_mim_f = value;
                13: c1_other_f = value;
                14: c2_mim_f = value;
                15: c2_other_f = value;
                16: c_across_f = value;
                17: c1_tolerance = value;
                18: c2_tolerance = value;
                19: threshold_v = value;
                20: detect_delay_ns = value;
                21: prescaler_sensitivity_v = value;
            endcase
        end
        $fclose(file);
        if (seen != '1)
            $fatal(1, "ascfbosc_rnm: %s lacks parameters (found mask %b)", path, seen);
        if (time_step_ns <= 0 || loaded_q <= 0 || steady_amplitude_v <= 0 || noise_amplitude_v <= 0 || compression_exponent <= 0
                || fbar_fs_hz <= 0 || c1_mim_f + c1_other_f <= 0 || c2_mim_f + c2_other_f <= 0)
            $fatal(1, "ascfbosc_rnm: %s has a step, Q, amplitude, exponent, frequency or capacitance that is not positive", path);
    endtask

    initial begin
        read_parameters();
        if (!$value$plusargs("pull_ppm=%f", pull_ppm))
            pull_ppm = 0.0;

        // loaded capacitances and their pulling
        c1_loaded = c1_mim_f * (1.0 + c1_tolerance) + c1_other_f;
        c2_loaded = c2_mim_f * (1.0 + c2_tolerance) + c2_other_f;
        c_series = c1_loaded * c2_loaded / (c1_loaded + c2_loaded) + c_across_f;
        omega = 2.0 * PI * fbar_fs_hz;
        c_seen = c_series / (1.0 - omega * omega * 2.0 * bond_inductance_h * c_series);
        c_total = fbar_c0_f + c_seen;
        f_osc_hz = fbar_fs_hz * (1.0 + fbar_cx_f / (2.0 * c_total)) * (1.0 + pull_ppm * 1e-6);

        // envelope at rest: the thermal level of the loaded resonator
        omega = 2.0 * PI * f_osc_hz;
        ring_tau_ns = 2.0 * loaded_q / omega * 1e9;
        growth_tau_ns = (loop_gain > 1.0) ? ring_tau_ns / (loop_gain - 1.0) : -1.0;
        amplitude_sq = noise_amplitude_v * noise_amplitude_v;
        envelope_v = noise_amplitude_v;
        enable_time = 0.0;
        above_since = -1.0;
        carrier_phase = 0.0;
        carrier_cycles = 0;
        core_on = 1'b0;
        armed = 1'b0;
        div8 = 1'b0;
        osc_ok = 1'b0;
        ready = 1'b1;
    end

    // Time the bias and arm from the enable edge
    always @(posedge en)
        enable_time = $realtime;

    // Step the envelope, detector and prescaler on the fixed time step
    always begin
        wait (ready);
        #(time_step_ns);

        // bias start delay, then arm as bias_cgm releases the detector
        core_on = en && ($realtime - enable_time >= bias_delay_ns);
        armed = en && ($realtime - enable_time >= arm_delay_ns);

        // small-signal gain, compressed to 1 at the steady amplitude
        gain = core_on ? loop_gain - ((loop_gain > 1.0) ? (loop_gain - 1.0) : 0.0)
                         * $pow(amplitude_sq / (steady_amplitude_v * steady_amplitude_v), compression_exponent / 2.0) : 0.0;

        // growth at (G - 1) / tau_ring from the thermal floor, ring-down at 1 / tau_ring
        amplitude_sq = amplitude_sq + 2.0 * time_step_ns / ring_tau_ns
                       * ((gain - 1.0) * amplitude_sq + noise_amplitude_v * noise_amplitude_v);
        envelope_v = $sqrt(amplitude_sq);

        // detector threshold, held off until arm, then the comparator delay
        if (armed && envelope_v >= threshold_v) begin
            if (above_since < 0.0)
                above_since = $realtime;
        end else begin
            above_since = -1.0;
        end
        osc_ok = en && armed && above_since >= 0.0 && ($realtime - above_since >= detect_delay_ns);

        // divide the carrier's phase by 8 while the prescaler sees enough swing
        carrier_phase = carrier_phase + f_osc_hz * time_step_ns * 1e-9;
        if (carrier_phase >= 1.0) begin
            carrier_phase = carrier_phase - 1.0;
            if (en && test_en && envelope_v >= prescaler_sensitivity_v) begin
                carrier_cycles = (carrier_cycles + 1) % 8;
                if (carrier_cycles % 4 == 0)
                    div8 = ~div8;
            end
        end
    end

    freq_counter counter (
        .ref_clk(ref_clk),
        .rst_n  (rst_n),
        .start  (start),
        .div8   (div8),
        .count  (count),
        .done   (done)
    );

endmodule
