// Reads the model's frequency at the points of a text file.

`timescale 1ps/1fs

module model_points;

    localparam int SETTLE_CYCLES = 5;
    localparam int MEASURE_CYCLES = 200;
    localparam real SLOWEST_PERIOD = 1000.0;    // ps, a 1 GHz floor for time-outs

    logic enable = 1'b0;
    logic b1 = 1'b0, b0 = 1'b0;
    real vtune = 0.8, vdd = 1.8;
    logic out_p, out_n;
    real freq;

    logic watching = 1'b0;
    integer faults = 0;

    kowhai_vco vco (.*);

    // The log is read for name = value figures, so an echoed line or path
    // has its equals signs shown as ? and its line end dropped.
    function automatic string printable(input string text);
        string result;
        result = "";
        for (int i = 0; i < text.len(); i++)
            if (text[i] == "=")
                result = {result, "?"};
            else if (text[i] != 8'd10 && text[i] != 8'd13)
                result = {result, text.substr(i, i)};
        return result;
    endfunction

    // Any X or Z or a NaN while a point is run
    always @(out_p, out_n, freq)
        if (watching && ($isunknown({out_p, out_n}) || freq != freq))
            faults = faults + 1;

    // POINTS
    initial begin
        string path, line, band_text, vtune_text, vdd_text, extra;
        integer file, fields, number, points, band;
        real start, edge_freq;
        bit timed_out;

        if (!$value$plusargs("points=%s", path))
            $fatal(1, "model_points: no points file, the plusarg points names it");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_points: cannot open %s", printable(path));

        number = 0;
        points = 0;
        while ($fgets(line, file) != 0) begin
            number = number + 1;
            fields = $sscanf(line, "%s %s %s %s", band_text, vtune_text, vdd_text, extra);
            if (fields <= 0 || band_text[0] == "#")
                continue;

            // PARSE
            if (fields != 3
                    || $sscanf(band_text, "%d%s", band, extra) != 1 || band < 0 || band > 3
                    || $sscanf(vtune_text, "%f%s", vtune, extra) != 1
                    || $sscanf(vdd_text, "%f%s", vdd, extra) != 1)
                $fatal(1, "model_points: %s line %0d is not 'band vtune vdd': %s", printable(path), number,
                       printable(line));

            // RUN
            b1 = band[1];
            b0 = band[0];
            enable = 1'b1;
            #1;
            if ($isunknown({out_p, out_n}) || freq != freq)
                $fatal(1, "model_points: band %0d, vtune %g V, vdd %g V gives out_p %b, out_n %b, freq %g",
                       band, vtune, vdd, out_p, out_n, freq);

            faults = 0;
            watching = 1'b1;
            timed_out = 1'b1;
            fork
                begin
                    repeat (SETTLE_CYCLES) @(posedge out_p);
                    start = $realtime;
                    repeat (MEASURE_CYCLES) @(posedge out_p);
                    edge_freq = MEASURE_CYCLES * 1.0e12 / ($realtime - start);
                    timed_out = 1'b0;
                end
                #((SETTLE_CYCLES + MEASURE_CYCLES + 1) * SLOWEST_PERIOD);
            join_any
            disable fork;
            watching = 1'b0;

            if (faults != 0)
                $fatal(1, "model_points: band %0d, vtune %g V, vdd %g V gives X outputs or a NaN frequency",
                       band, vtune, vdd);
            if (timed_out)
                $fatal(1, "model_points: band %0d, vtune %g V, vdd %g V gives fewer than %0d edges in %g ns",
                       band, vtune, vdd, SETTLE_CYCLES + MEASURE_CYCLES,
                       (SETTLE_CYCLES + MEASURE_CYCLES + 1) * SLOWEST_PERIOD / 1000.0);

            $display("point %0d %g %g %.9e %.9e", band, vtune, vdd, edge_freq, freq);
            points = points + 1;
        end
        $fclose(file);

        if (points == 0)
            $fatal(1, "model_points: no points in %s", printable(path));
        $finish;
    end

endmodule
