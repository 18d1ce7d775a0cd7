// Real-number model of the analog front end (core, offset subtractor and relaxation oscillator). The
// oscillator charges the ramp capacitor with the trimmed current and adds the comparator's dead time. The trim
// words act as legs, each a share of its word read from the part at the two trim temperatures. It starts with
// an empty capacitor once the wake-up time has passed after en_a rises. Parameters are "name value" lines
// from the file named by +model_params.
//
//     1 / f = C V_TH(T) / I_OSC + t_d(T)
//     I_OSC = G (I_MID(T) - I_OFF)
//     G     = 1 + W_G(T) sum_i (gain[i] - gain_mid[i]) g_i(T)
//     I_OFF = W_O(T) sum_i (offset[i] - offset_mid[i]) o_i(T)
//
// I_MID is I_OSC at mid codes, W_G the weight of gain leg 6 and W_O the current of offset legs 0 to 4, each a
// polynomial fitted to a sweep. The shares g_i and o_i run on straight lines between the trim temperatures.
// SI units, temperatures in C.
`timescale 1ns / 1fs

module thermo_model (
    input  logic       en_a,
    input  real        temp_c,
    input  logic [6:0] trim_gain,
    input  logic [5:0] trim_offset,
    output logic       osc
);

    localparam int GAIN_BITS = 7;
    localparam int OFFSET_BITS = 6;
    localparam int IOSC_TERMS = 5;
    localparam int WORD_TERMS = 4;
    localparam logic [6:0] GAIN_MID = 7'd64;
    localparam logic [5:0] OFFSET_MID = 6'd32;
    localparam real HIGH_NS = 10.0;       // output pulse, shorter than any period
    localparam real STILL_NS = 1000.0;    // poll of a still oscillator, whose current is not positive

    real t_ref;
    real t_cold, t_hot;
    real iosc_a[IOSC_TERMS];
    real gain_share_cold[GAIN_BITS], gain_share_hot[GAIN_BITS];
    real offset_share_cold[OFFSET_BITS], offset_share_hot[OFFSET_BITS];
    real gain_word_a[WORD_TERMS], offset_word_a[WORD_TERMS];
    real cvth_a[3], td_a[3];
    real t_wake;

    // parameters

    int params_read = 0;

    task automatic set_param(input string name, input real value);
        int index;
        params_read++;
        if (name == "t_ref") t_ref = value;
        else if (name == "t_cold") t_cold = value;
        else if (name == "t_hot") t_hot = value;
        else if (name == "t_wake") t_wake = value;
        else if ($sscanf(name, "iosc_a%d", index) == 1 && index >= 0 && index < IOSC_TERMS) iosc_a[index] = value;
        else if ($sscanf(name, "gain_word_a%d", index) == 1 && index >= 0 && index < WORD_TERMS)
            gain_word_a[index] = value;
        else if ($sscanf(name, "offset_word_a%d", index) == 1 && index >= 0 && index < WORD_TERMS)
            offset_word_a[index] = value;
        else if ($sscanf(name, "cvth_a%d", index) == 1 && index >= 0 && index < 3) cvth_a[index] = value;
        else if ($sscanf(name, "td_a%d", index) == 1 && index >= 0 && index < 3) td_a[index] = value;
        else if ($sscanf(name, "gain_share_cold%d", index) == 1 && index >= 0 && index < GAIN_BITS)
            gain_share_cold[index] = value;
        else if ($sscanf(name, "gain_share_hot%d", index) == 1 && index >= 0 && index < GAIN_BITS)
            gain_share_hot[index] = value;
        else if ($sscanf(name, "offset_share_cold%d", index) == 1 && index >= 0 && index < OFFSET_BITS)
            offset_share_cold[index] = value;
        else if ($sscanf(name, "offset_share_hot%d", index) == 1 && index >= 0 && index < OFFSET_BITS)
            offset_share_hot[index] = value;
        else begin
            $display("thermo_model: unknown parameter %s", name);
            $fatal(1);
        end
    endtask

    // every parameter above, once
    localparam int PARAM_COUNT = 4 + IOSC_TERMS + 2 * WORD_TERMS + 3 + 3 + 2 * GAIN_BITS + 2 * OFFSET_BITS;

    initial begin
        string path, line, name;
        int fd;
        real value;
        if (!$value$plusargs("model_params=%s", path)) begin
            $display("thermo_model: no +model_params=FILE");
            $fatal(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("thermo_model: cannot open %s", path);
            $fatal(1);
        end
        while ($fgets(line, fd)) begin
            if (line.len() > 0 && line[0] != "#" && line != "\n") begin
                if ($sscanf(line, "%s %f", name, value) != 2) begin
                    $display("thermo_model: %s has a line that is not \"name value\": %s", path, line);
                    $fatal(1);
                end
                set_param(name, value);
            end
        end
        $fclose(fd);
        if (params_read != PARAM_COUNT) begin
            $display("thermo_model: %s gives %0d parameters, the model has %0d", path, params_read, PARAM_COUNT);
            $fatal(1);
        end
    end

    // equations

    function automatic real i_mid(input real x);
        real sum = 0.0;
        for (int n = IOSC_TERMS - 1; n >= 0; n--) sum = sum * x + iosc_a[n];
        return sum;
    endfunction

    function automatic real gain_word(input real x);
        return gain_word_a[0] + x * (gain_word_a[1] + x * (gain_word_a[2] + x * gain_word_a[3]));
    endfunction

    function automatic real offset_word(input real x);
        return offset_word_a[0] + x * (offset_word_a[1] + x * (offset_word_a[2] + x * offset_word_a[3]));
    endfunction

    function automatic real quadratic(input real a0, input real a1, input real a2, input real x);
        return a0 + x * (a1 + x * a2);
    endfunction

    // a leg read at the two trim temperatures, on a straight line in temperature
    function automatic real line(input real cold, input real hot, input real t);
        return cold + (hot - cold) * (t - t_cold) / (t_hot - t_cold);
    endfunction

    function automatic real gain_ratio(input real t);
        real g = 0.0;
        for (int i = 0; i < GAIN_BITS; i++)
            g += (real'(trim_gain[i]) - real'(GAIN_MID[i])) * line(gain_share_cold[i], gain_share_hot[i], t);
        return 1.0 + g * gain_word(t - t_ref);
    endfunction

    function automatic real offset_current(input real t);
        real i_off = 0.0;
        for (int i = 0; i < OFFSET_BITS; i++)
            i_off += (real'(trim_offset[i]) - real'(OFFSET_MID[i]))
                     * line(offset_share_cold[i], offset_share_hot[i], t);
        return i_off * offset_word(t - t_ref);
    endfunction

    function automatic real i_osc(input real t);
        return gain_ratio(t) * (i_mid(t - t_ref) - offset_current(t));
    endfunction

    // charge time C V_TH / I_OSC in ns, or 0 when the current is not positive and the ramp never trips
    function automatic real charge_ns(input real t);
        real current = i_osc(t);
        return current > 0.0 ? quadratic(cvth_a[0], cvth_a[1], cvth_a[2], t - t_ref) / current * 1e9 : 0.0;
    endfunction

    function automatic real dead_ns(input real t);
        return quadratic(td_a[0], td_a[1], td_a[2], t - t_ref) * 1e9;
    endfunction

    // oscillator

    initial begin
        real next_ns, charge;
        osc = 1'b0;
        forever begin
            @(posedge en_a);
            fork
                begin
                    #(t_wake * 1e9);
                    // the capacitor starts empty, so the first trip comes one charge time after wake-up
                    charge = charge_ns(temp_c);
                    while (charge == 0.0) begin
                        #(STILL_NS);
                        charge = charge_ns(temp_c);
                    end
                    next_ns = $realtime + charge;
                    forever begin
                        #(next_ns - $realtime);
                        osc = 1'b1;
                        #(HIGH_NS);
                        osc = 1'b0;
                        charge = charge_ns(temp_c);
                        while (charge == 0.0) begin
                            #(STILL_NS);
                            charge = charge_ns(temp_c);
                            next_ns = $realtime;
                        end
                        next_ns += charge + dead_ns(temp_c);
                    end
                end
                @(negedge en_a);
            join_any
            disable fork;
            osc = 1'b0;
        end
    end

endmodule
