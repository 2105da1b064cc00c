// Real-number model of one Curlew-IF section, the three-path sampled resonator with its
// comparator, for testbenches around rtl/cal_search.sv. Output sample m is read out by path
// p = m mod 3 as Vout(m) = [C1 Vin(m-1) + C2 w(m-4)] / (C1 + C2), where the bank read holds
// w = -Vout(m-4), zero after a quench or the kick taps after a kick. Each readout then loses
// the OTA's closed-loop factor and a further loss per pass, gets its cubic and offset, and
// keeps a one-slot leak of the previous output sample. Every value comes from a parameter
// file measured on transistors.
`timescale 1ns / 1fs

module curlew_if #(
    parameter string PARAMS = ""
) (
    input  logic       phi1,
    input  logic       phi2,
    input  logic       phi3,
    input  logic       phie,
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn,
    input  logic       lg_mute,
    input  logic       lg_quench,
    input  logic       lg_kick,
    input  logic       lg_sv1,
    input  logic       lg_sv2,
    input  logic [4:0] lg_trim,
    output logic       dec
);

    // Parameter file: one key a line, "key value [value ...]" in SI units, # comments.
    //   vocm         output common mode (V)
    //   c1           32 values, one path's C1 with its trim at codes 0 to 31 (F)
    //   c1_gain      3 values, each path's C1 over that of path 1
    //   c2           6 values, path 1 bank 0, path 1 bank 1, path 2 bank 0, ... (F)
    //   t_sample     3 values, each path's sampling instant after the phie fall (s)
    //   c_sum        summing-node capacitance per side in readout (F)
    //   ota_gain     OTA differential DC gain (V/V)
    //   settle_leak  share of the previous output sample left at the end of a readout
    //   readout_loss loss per pass of a readout beyond the OTA's finite gain
    //   ota_offset   OTA input offset as the offset bench reads it, v(sumn) - v(sump) (V)
    //   ota_cubic    cubic of the OTA's closed-loop transfer, Vout = y + ota_cubic y^3 (1/V^2)
    //   kick         differential value that a kick capture stores (V)
    //   comp_ratio   divider ratio D, so that dec = V2 > comp_ratio V1 + comp_offset
    //   comp_offset  comparator offset on that decision (V)
    // comp_ratio and comp_offset may be left out where the search stays in reset, as in the
    // image bench; a comparator decision then stops the run. readout_loss may be left out
    // for a made-up section, and is then zero.
    // The kit's cap_cmim has no voltage coefficient, so the model carries none.

    localparam real SECOND = 1.0e9;     // timescale units per second
    // Input updates further apart than this are taken as a held input, not a ramp.
    localparam real BRACKET_NS = 1.0;
    localparam real DECISION_NS = 1.0;

    real vocm;
    real c1_code [32];
    real c1_gain [3];
    real c2 [3][2];
    real t_sample_ns [3];
    real c_sum;
    real ota_gain;
    real settle_leak;
    real ota_offset;
    real ota_cubic;
    real kick;
    real comp_ratio;
    real comp_offset;
    real readout_loss;
    logic comparator_given;

    // loader
    localparam int KEYS = 14;
    localparam int MOST_VALUES = 40;
    string words [MOST_VALUES + 1];
    int    word_count;
    real   values [MOST_VALUES];

    // Icarus compares strings in if but not in case, so keys are looked up by index.
    function automatic string key_name(input int index);
        case (index)
            0:  return "vocm";
            1:  return "c1";
            2:  return "c1_gain";
            3:  return "c2";
            4:  return "t_sample";
            5:  return "c_sum";
            6:  return "ota_gain";
            7:  return "settle_leak";
            8:  return "ota_offset";
            9:  return "ota_cubic";
            10: return "kick";
            11: return "comp_ratio";
            12: return "comp_offset";
            default: return "readout_loss";
        endcase
    endfunction

    function automatic int key_count(input int index);
        case (index)
            1:  return 32;
            2:  return 3;
            3:  return 6;
            4:  return 3;
            default: return 1;
        endcase
    endfunction

    // words of a line up to its comment
    task automatic split(input string line);
        int start;
        logic comment;
        word_count = 0;
        start = -1;
        comment = 1'b0;
        for (int i = 0; i <= line.len(); i++) begin
            byte character;
            if (i < line.len() && line[i] == "#")
                comment = 1'b1;
            character = " ";
            if (i < line.len() && !comment)
                character = line[i];
            // space, tab, carriage return or newline
            if (character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10) begin
                if (start >= 0) begin
                    if (word_count > MOST_VALUES)
                        $fatal(1, "curlew_if: a parameter line holds more than %0d values", MOST_VALUES);
                    words[word_count] = line.substr(start, i - 1);
                    word_count++;
                end
                start = -1;
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    function automatic real number(input string path, input string key, input string word);
        real value;
        string rest;
        if ($sscanf(word, "%g%s", value, rest) != 1)
            $fatal(1, "curlew_if: %s: value '%s' of %s is not a number", path, word, key);
        return value;
    endfunction

    task automatic load(input string path);
        int file;
        string line;
        string key;
        int index;
        logic seen [KEYS];

        foreach (seen[k])
            seen[k] = 1'b0;
        readout_loss = 0.0;
        if (path == "")
            $fatal(1, "curlew_if: no parameter file, set PARAMS or +curlew_if_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "curlew_if: cannot read parameter file '%s'", path);

        while ($fgets(line, file) > 0) begin
            split(line);
            if (word_count == 0)
                continue;
            key = words[0];
            index = -1;
            for (int k = 0; k < KEYS; k++)
                if (key_name(k) == key)
                    index = k;
            if (index < 0)
                $fatal(1, "curlew_if: %s: unknown key '%s'", path, key);
            if (seen[index])
                $fatal(1, "curlew_if: %s: key '%s' given twice", path, key);
            if (word_count - 1 != key_count(index))
                $fatal(1, "curlew_if: %s: %s takes %0d values, found %0d",
                       path, key, key_count(index), word_count - 1);
            seen[index] = 1'b1;
            for (int i = 1; i < word_count; i++)
                values[i - 1] = number(path, key, words[i]);

            case (index)
                0:  vocm = values[0];
                1:  for (int i = 0; i < 32; i++) c1_code[i] = values[i];
                2:  for (int p = 0; p < 3; p++) c1_gain[p] = values[p];
                3:  for (int p = 0; p < 3; p++) begin
                        c2[p][0] = values[2 * p];
                        c2[p][1] = values[2 * p + 1];
                    end
                4:  for (int p = 0; p < 3; p++) t_sample_ns[p] = values[p] * SECOND;
                5:  c_sum = values[0];
                6:  ota_gain = values[0];
                7:  settle_leak = values[0];
                8:  ota_offset = values[0];
                9:  ota_cubic = values[0];
                10: kick = values[0];
                11: comp_ratio = values[0];
                12: comp_offset = values[0];
                13: readout_loss = values[0];
            endcase
        end
        $fclose(file);

        for (int k = 0; k < KEYS; k++)
            if (!seen[k] && k != 11 && k != 12 && k != 13)
                $fatal(1, "curlew_if: %s: missing key '%s'", path, key_name(k));
        if (seen[11] != seen[12])
            $fatal(1, "curlew_if: %s: comp_ratio and comp_offset go together", path);
        comparator_given = seen[11];
        for (int i = 0; i < 32; i++)
            if (c1_code[i] <= 0.0)
                $fatal(1, "curlew_if: %s: c1 at code %0d is not positive", path, i);
        for (int p = 0; p < 3; p++)
            if (c1_gain[p] <= 0.0 || c2[p][0] <= 0.0 || c2[p][1] <= 0.0)
                $fatal(1, "curlew_if: %s: path %0d has a capacitor that is not positive", path, p + 1);
        if (ota_gain <= 0.0 || c_sum < 0.0)
            $fatal(1, "curlew_if: %s: ota_gain must be positive and c_sum not negative", path);
        if (readout_loss <= -1.0 || readout_loss >= 1.0)
            $fatal(1, "curlew_if: %s: readout_loss lies outside -1 to 1", path);
        // A sample must be taken before its path reads out, 3.7 ns after the phie fall.
        for (int p = 0; p < 3; p++)
            if (t_sample_ns[p] < 0.0 || t_sample_ns[p] >= 3.0)
                $fatal(1, "curlew_if: %s: t_sample of path %0d lies outside 0 to 3 ns", path, p + 1);
    endtask

    initial begin
        string path;
        if (PARAMS != "")
            path = PARAMS;
        else if (!$value$plusargs("curlew_if_params=%s", path))
            path = "";
        load(path);
    end

    // section state, differential voltages and charges
    real    vout;             // output sample being held
    real    charge1 [3];      // C1 charge of each path, C1 (code at sampling) times Vin
    real    stored [3][2];    // w held on each C2 bank
    real    v1;               // V1 on the comparator divider
    logic   bank;

    // controls of the slot in progress, sampled at the phie rise
    logic   mute_slot, quench_slot, kick_slot, sv1_slot, sv2_slot;

    // the last two input updates, for the interpolation at a sampling instant
    real    input_time, input_value;
    logic   pending [3];
    real    pending_time [3];
    real    pending_value [3];
    real    pending_since [3];
    logic   pending_muted [3];
    int     pending_code [3];

    initial begin
        vout = 0.0;
        v1 = 0.0;
        bank = 1'b0;
        dec = 1'b0;
        input_time = 0.0;
        input_value = 0.0;
        for (int p = 0; p < 3; p++) begin
            charge1[p] = 0.0;
            stored[p][0] = 0.0;
            stored[p][1] = 0.0;
            pending[p] = 1'b0;
        end
        {mute_slot, quench_slot, kick_slot, sv1_slot, sv2_slot} = '0;
    end

    assign outp = vocm + vout / 2.0;
    assign outn = vocm - vout / 2.0;

    function automatic real c1_of(input int path, input int code);
        return c1_code[code] * c1_gain[path];
    endfunction

    function automatic int reading_path();
        if (phi1) return 0;
        if (phi2) return 1;
        if (phi3) return 2;
        return -1;
    endfunction

    // input sampling
    // A pending sample waits for the next input update and takes the straight line between
    // the two updates that bracket its instant.
    function automatic real bracketed(input int path, input real time_now, input real value_now);
        real share;
        if (time_now == pending_time[path])
            return value_now;
        if (time_now - pending_since[path] > BRACKET_NS)
            return pending_value[path];
        share = (pending_time[path] - pending_since[path]) / (time_now - pending_since[path]);
        return pending_value[path] + share * (value_now - pending_value[path]);
    endfunction

    task automatic settle_sample(input int path, input real value);
        charge1[path] = pending_muted[path] ? 0.0 : c1_of(path, pending_code[path]) * value;
        pending[path] = 1'b0;
    endtask

    always @(inp or inn) begin
        for (int p = 0; p < 3; p++)
            if (pending[p] && $realtime >= pending_time[p])
                settle_sample(p, bracketed(p, $realtime, inp - inn));
        input_time = $realtime;
        input_value = inp - inn;
    end

    task automatic take_sample(input int path, input logic muted, input int code);
        pending_time[path] = $realtime;
        pending_since[path] = input_time;
        pending_value[path] = input_value;
        pending_muted[path] = muted;
        pending_code[path] = code;
        pending[path] = 1'b1;
        if (input_time == $realtime)
            settle_sample(path, input_value);
    endtask

    // slot controls
    always @(posedge phie) begin
        mute_slot = lg_mute;
        quench_slot = lg_quench;
        kick_slot = lg_kick;
        sv1_slot = lg_sv1;
        sv2_slot = lg_sv2;
    end

    // phie fall: capture, comparator plates and the tracking path's sample
    always @(negedge phie) begin : slot_end
        int reading;
        int capturing;
        int tracking;
        logic capture_bank;
        real w;
        logic muted;
        int code;

        reading = reading_path();
        if (reading >= 0) begin
            // path p + 1 captures -Vout for its readout four slots later
            capturing = (reading + 1) % 3;
            capture_bank = (reading == 2) ? bank : !bank;
            if (quench_slot)
                w = 0.0;
            else if (kick_slot)
                w = kick;
            else
                w = -vout;
            stored[capturing][capture_bank] = w;

            if (sv1_slot)
                v1 = vout;
            if (sv2_slot && !comparator_given)
                $fatal(1, "curlew_if: a comparator decision, but the parameters give no comp_ratio");
            if (sv2_slot)
                dec <= #(DECISION_NS) (vout > comp_ratio * v1 + comp_offset);

            tracking = (reading + 1) % 3;
            muted = mute_slot;
            code = lg_trim;
            fork
                begin
                    #(t_sample_ns[tracking]);
                    take_sample(tracking, muted, code);
                end
            join_none
        end
    end

    // bank bit, toggled in the gap before phi1
    always @(negedge phi3)
        bank <= !bank;

    // readout
    task automatic read_out(input int path);
        real c1;
        real c2_read;
        real y;
        real beta;

        if (pending[path])
            settle_sample(path, pending_value[path]);
        c1 = c1_of(path, lg_trim);
        c2_read = c2[path][bank];
        y = (charge1[path] + c2_read * stored[path][bank]) / (c1 + c2_read);

        // closed-loop gain, cubic and offset of the OTA
        beta = (c1 + c2_read) / (c1 + c2_read + c_sum);
        y = y * ota_gain * beta / (1.0 + ota_gain * beta) * (1.0 - readout_loss);
        y = y + ota_cubic * y * y * y;
        y = y - ota_offset;

        // the previous sample, not quite settled out
        vout = (1.0 - settle_leak) * y + settle_leak * vout;
    endtask

    always @(posedge phi1) read_out(0);
    always @(posedge phi2) read_out(1);
    always @(posedge phi3) read_out(2);

endmodule
