// ------------------------------------------------------------------
// sacvco_model.sv  real-number model of the VCO and prescaler
// ------------------------------------------------------------------
`timescale 1ps/1fs

module sacvco_model #(
    parameter TABLE = "model_table.txt"
) (
    input  logic [3:0] band,
    input  real        vtune,
    output logic       div_out,
    output real        frequency,   // Hz
    output real        amplitude    // V
);

    localparam int  BANDS       = 16;
    localparam real EDGE_CYCLES = 32.0;   // VCO cycles between div_out edges
    // table gain against the slope of its three points
    localparam real GAIN_SLACK  = 0.02;
    localparam real GAIN_FLOOR  = 1.0e6;  // Hz/V

    // ------------------------------------------------------------ table
    real vtune_low;
    real vtune_mid;
    real vtune_high;
    real f_low          [BANDS];
    real f_mid          [BANDS];
    real f_high         [BANDS];
    real gain           [BANDS];
    real band_amplitude [BANDS];
    real curvature      [BANDS];

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic read_table;
        integer file;
        integer fields;
        integer code;
        integer line_number;
        integer seen [BANDS];
        logic   vtune_seen;
        string  line;
        string  keyword;
        string  rest;
        real    values [5];
        real    slope;

        file = $fopen(TABLE, "r");
        if (file == 0)
            $fatal(1, "sacvco_model: cannot open table %0s", TABLE);
        foreach (seen[i])
            seen[i] = 0;
        vtune_seen  = 1'b0;
        line_number = 0;

        while ($fgets(line, file) != 0) begin
            line_number++;
            fields = $sscanf(line, "%s", keyword);
            if (fields < 1 || keyword.substr(0, 0) == "#")
                continue;

            if (keyword == "vtune") begin
                fields = $sscanf(line, "%s %f %f %f %s", keyword, vtune_low, vtune_mid,
                                 vtune_high, rest);
                if (fields != 4 || vtune_seen)
                    $fatal(1, "sacvco_model: %0s line %0d: bad vtune line", TABLE, line_number);
                vtune_seen = 1'b1;
            end else if (keyword == "band") begin
                fields = $sscanf(line, "%s %d %f %f %f %f %f %s", keyword, code, values[0],
                                 values[1], values[2], values[3], values[4], rest);
                if (fields != 7 || code < 0 || code >= BANDS || seen[code] != 0)
                    $fatal(1, "sacvco_model: %0s line %0d: bad band line", TABLE, line_number);
                seen[code]           = 1;
                f_low[code]          = values[0];
                f_mid[code]          = values[1];
                f_high[code]         = values[2];
                gain[code]           = values[3];
                band_amplitude[code] = values[4];
            end else begin
                $fatal(1, "sacvco_model: %0s line %0d: unknown keyword '%0s'", TABLE,
                       line_number, keyword);
            end
        end
        $fclose(file);

        // completeness and consistency
        if (!vtune_seen || !(vtune_low < vtune_mid && vtune_mid < vtune_high))
            $fatal(1, "sacvco_model: %0s has no increasing vtune points", TABLE);
        for (int i = 0; i < BANDS; i++) begin
            if (seen[i] == 0)
                $fatal(1, "sacvco_model: %0s has no line for band %0d", TABLE, i);
            if (!(f_low[i] > 0.0 && f_mid[i] > 0.0 && f_high[i] > 0.0 && band_amplitude[i] > 0.0))
                $fatal(1, "sacvco_model: %0s band %0d holds a value that is not positive",
                       TABLE, i);

            // f = f_mid + gain (v - v_mid) + curvature (v - v_mid)^2 through the three points
            curvature[i] = ((f_high[i] - f_mid[i]) / (vtune_high - vtune_mid)
                          - (f_mid[i] - f_low[i]) / (vtune_mid - vtune_low))
                         / (vtune_high - vtune_low);
            slope = (f_high[i] - f_mid[i]) / (vtune_high - vtune_mid)
                  - curvature[i] * (vtune_high - vtune_mid);
            if (magnitude(gain[i] - slope) > GAIN_SLACK * magnitude(slope) + GAIN_FLOOR)
                $fatal(1, "sacvco_model: %0s band %0d gain %g Hz/V, the points give %g Hz/V",
                       TABLE, i, gain[i], slope);
        end
    endtask

    function automatic real band_frequency(int code, real level);
        real offset;
        offset = level - vtune_mid;
        return f_mid[code] + gain[code] * offset + curvature[code] * offset * offset;
    endfunction

    // ------------------------------------------------------------ phase
    // The phase is carried in VCO cycles since the last div_out edge, so a
    // new band or vtune changes the rate from that instant on.
    real     cycles  = 0.0;
    realtime updated = 0.0;

    initial begin
        div_out   = 1'b0;
        frequency = 0.0;
        amplitude = 0.0;
    end

    task automatic advance;
        cycles  = cycles + frequency * ($realtime - updated) * 1.0e-12;
        updated = $realtime;
    endtask

    initial begin
        read_table();
        forever begin
            advance();
            if ($isunknown(band)) begin
                frequency = 0.0;
                amplitude = 0.0;
            end else begin
                frequency = band_frequency(band, vtune);
                amplitude = band_amplitude[band];
            end
            disable edge_timer;
            @(band, vtune);
        end
    end

    // The timer is restarted on every change of frequency and recomputes
    // the wait from the cycles still missing.
    always begin : edge_timer
        if (frequency > 0.0) begin
            #((EDGE_CYCLES - cycles > 0.0 ? EDGE_CYCLES - cycles : 0.0) / frequency * 1.0e12);
            advance();
            cycles  = cycles - EDGE_CYCLES;
            div_out = ~div_out;
        end else begin
            @(frequency);
        end
    end

endmodule
