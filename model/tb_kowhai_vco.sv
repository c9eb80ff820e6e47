// Self-checking testbench for the VCO's real-number model.

`timescale 1ps/1fs

`ifndef KOWHAI_VCO_PARAMS
`define KOWHAI_VCO_PARAMS "params/typical.svh"
`endif

module tb_kowhai_vco;

`include `KOWHAI_VCO_PARAMS

    localparam real FREQ_TOLERANCE = 1e-9;      // freq output, relative
    localparam real EDGE_TOLERANCE = 1e-5;      // from out_p edges, relative
    localparam real PUSH_TOLERANCE = 1e-6;      // relative to KP * 0.36 V
    localparam real DRIFT_LIMIT = 0.002;        // ps over the measured cycles
    localparam int MEASURE_CYCLES = 100;
    localparam real SLOWEST_PERIOD = 1000.0;    // ps, a 1 GHz floor for time-outs

    logic enable = 1'b0;
    logic b1 = 1'b0, b0 = 1'b0;
    real vtune = 0.8, vdd = 1.8;
    logic out_p, out_n;
    real freq;

    integer checks = 0, failures = 0;
    logic watching = 1'b0;
    integer watch_faults = 0;

    kowhai_vco dut (.*);

    // HELPERS
    function automatic real expected(input int band, input real tune, input real supply);
        real f0, k1, k2, k3;
        case (band)
            0: begin f0 = F0_B0; k1 = K1_B0; k2 = K2_B0; k3 = K3_B0; end
            1: begin f0 = F0_B1; k1 = K1_B1; k2 = K2_B1; k3 = K3_B1; end
            2: begin f0 = F0_B2; k1 = K1_B2; k2 = K2_B2; k3 = K3_B2; end
            default: begin f0 = F0_B3; k1 = K1_B3; k2 = K2_B3; k3 = K3_B3; end
        endcase
        return f0 + k1 * (tune - 0.8) + k2 * (tune - 0.8) ** 2 + k3 * (tune - 0.8) ** 3
             + KP * (supply - 1.8);
    endfunction

    function automatic real not_a_number();
        return 0.0 / 0.0;
    endfunction

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // NaN on either side never matches
    function automatic bit agrees(input real value, input real reference, input real tolerance);
        if (is_nan(value) || is_nan(reference))
            return 1'b0;
        return magnitude(value - reference) <= tolerance * magnitude(reference);
    endfunction

    task automatic check(input string name, input bit ok, input string detail);
        checks = checks + 1;
        if (ok) begin
            $display("PASS %s: %s", name, detail);
        end else begin
            failures = failures + 1;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    task automatic apply(input int band, input real tune, input real supply);
        b1 = band[1];
        b0 = band[0];
        vtune = tune;
        vdd = supply;
    endtask

    // Mean frequency over the given rising edges of out_p, NaN when the
    // edges stop or out_p is not a clean 1 at any of them.
    task automatic measure(input int cycles, output real frequency);
        real start;
        bit clean;
        frequency = not_a_number();
        clean = 1'b1;
        fork
            begin
                repeat (2) @(posedge out_p);
                start = $realtime;
                repeat (cycles) begin
                    @(posedge out_p);
                    if (out_p !== 1'b1 || out_n !== 1'b0)
                        clean = 1'b0;
                end
                if (clean)
                    frequency = cycles * 1.0e12 / ($realtime - start);
            end
            #((cycles + 3) * SLOWEST_PERIOD);
        join_any
        disable fork;
    endtask

    function automatic bit all_x();
        return out_p === 1'bx && out_n === 1'bx && is_nan(freq);
    endfunction

    // Any X or Z or a NaN while watched
    always @(out_p, out_n, freq)
        if (watching && ($isunknown({out_p, out_n}) || is_nan(freq)))
            watch_faults = watch_faults + 1;

    // WATCHDOG
    initial begin
        #20us;
        $fatal(1, "tb_kowhai_vco: timed out at %t", $realtime);
    end

    // An edge loop that runs without delay holds time still, where the
    // watchdog never fires, so out_p changes are also counted per time step.
    real last_change = -1.0;
    integer changes_now = 0;
    always @(out_p) begin
        if ($realtime == last_change) begin
            changes_now = changes_now + 1;
        end else begin
            last_change = $realtime;
            changes_now = 1;
        end
        if (changes_now > 4)
            $fatal(1, "tb_kowhai_vco: out_p changed %0d times at %t without time passing", changes_now,
                   $realtime);
    end

    // CHECKS
    initial begin
        real measured, reference, low, high, shift, drift;
        real band_freq [4];
        integer earlier, edges_seen, bad_samples;
        real stop_time;

        // comparison is live
        reference = expected(1, 0.8, 1.8);
        check("checker, 1% high is rejected", !agrees(1.01 * reference, reference, EDGE_TOLERANCE),
              $sformatf("%.6e against %.6e", 1.01 * reference, reference));
        check("checker, 1% low is rejected", !agrees(0.99 * reference, reference, EDGE_TOLERANCE),
              $sformatf("%.6e against %.6e", 0.99 * reference, reference));
        check("checker, 1e-8 off is rejected at the freq tolerance",
              !agrees(reference * (1.0 + 1e-8), reference, FREQ_TOLERANCE), "1e-8 against 1e-9");
        check("checker, NaN is rejected", !agrees(not_a_number(), reference, EDGE_TOLERANCE), "NaN");
        check("checker, 5e-6 off is accepted", agrees(reference * (1.0 + 5e-6), reference, EDGE_TOLERANCE),
              "5e-6 against 1e-5");

        // disabled
        apply(0, 0.8, 1.8);
        enable = 1'b0;
        #1;
        earlier = dut.range_messages;
        bad_samples = 0;
        repeat (500) begin
            #10;
            if (out_p !== 1'b0 || out_n !== 1'b0 || freq != 0.0)
                bad_samples = bad_samples + 1;
        end
        check("enable low", bad_samples == 0, $sformatf("%0d bad samples in 5 ns", bad_samples));

        vtune = 1.5;
        vdd = 2.1;
        b0 = 1'bx;
        #100;
        check("enable low, no range checks",
              out_p === 1'b0 && out_n === 1'b0 && freq == 0.0 && dut.range_messages == earlier,
              $sformatf("out_p %b out_n %b freq %g, %0d messages", out_p, out_n, freq,
                        dut.range_messages - earlier));
        apply(0, 0.8, 1.8);
        #100;

        // enable rises
        edges_seen = 0;
        watch_faults = 0;
        watching = 1'b1;
        enable = 1'b1;
        stop_time = $realtime + 50.0e12 / expected(0, 0.8, 1.8);
        fork
            forever @(posedge out_p) edges_seen = edges_seen + 1;
            while ($realtime < stop_time) begin
                #5;
                if ($isunknown({out_p, out_n}) || out_n !== ~out_p || is_nan(freq))
                    watch_faults = watch_faults + 1;
            end
        join_any
        disable fork;
        watching = 1'b0;
        check("enable rises", watch_faults == 0 && edges_seen >= 49,
              $sformatf("%0d bad samples and %0d rising edges in 50 cycles", watch_faults, edges_seen));

        // enable falls
        enable = 1'b0;
        #1;
        bad_samples = 0;
        repeat (200) begin
            if (out_p !== 1'b0 || out_n !== 1'b0 || freq != 0.0)
                bad_samples = bad_samples + 1;
            #10;
        end
        check("enable falls", bad_samples == 0, $sformatf("%0d bad samples in 2 ns", bad_samples));
        enable = 1'b1;

        // frequency in every band
        for (int band = 0; band < 4; band++) begin
            for (int step = 0; step < 3; step++) begin
                real tune;
                tune = step == 0 ? 0.2 : step == 1 ? 0.8 : 1.4;
                apply(band, tune, 1.8);
                #1;
                reference = expected(band, tune, 1.8);
                check($sformatf("band %0d, vtune %g V, freq output", band, tune),
                      agrees(freq, reference, FREQ_TOLERANCE),
                      $sformatf("%.9e Hz against %.9e Hz", freq, reference));
                measure(MEASURE_CYCLES, measured);
                check($sformatf("band %0d, vtune %g V, out_p edges", band, tune),
                      agrees(measured, reference, EDGE_TOLERANCE),
                      $sformatf("%.9e Hz against %.9e Hz", measured, reference));

                // Each edge is within half a femtosecond of its ideal time, so
                // the span of the measured cycles is off by no more than 1 fs.
                // Delays taken edge to edge would drift by up to 100 fs here.
                drift = MEASURE_CYCLES * 1.0e12 / measured - MEASURE_CYCLES * 1.0e12 / reference;
                check($sformatf("band %0d, vtune %g V, no drift of the edges", band, tune),
                      !is_nan(drift) && magnitude(drift) <= DRIFT_LIMIT,
                      $sformatf("%.4f fs over %0d cycles", drift * 1000.0, MEASURE_CYCLES));
                if (band == 0 && step == 0)
                    check("checker, a measured edge frequency against 1% high is rejected",
                          !agrees(measured, 1.01 * reference, EDGE_TOLERANCE),
                          $sformatf("%.9e Hz against %.9e Hz", measured, 1.01 * reference));
            end
        end

        // band order
        for (int band = 0; band < 4; band++) begin
            apply(band, 0.8, 1.8);
            #1;
            band_freq[band] = freq;
        end
        for (int band = 0; band < 3; band++)
            check($sformatf("band %0d above band %0d", band, band + 1),
                  band_freq[band] > band_freq[band + 1],
                  $sformatf("%.6e Hz against %.6e Hz", band_freq[band], band_freq[band + 1]));

        // pushing
        for (int band = 0; band < 4; band++) begin
            apply(band, 0.8, 1.62);
            #1;
            low = freq;
            vdd = 1.98;
            #1;
            high = freq;
            shift = high - low;
            check($sformatf("band %0d, pushing from 1.62 to 1.98 V", band),
                  agrees(shift, KP * 0.36, PUSH_TOLERANCE) && (shift > 0.0) == (KP > 0.0)
                      && (shift < 0.0) == (KP < 0.0),
                  $sformatf("%.6e Hz against KP * 0.36 V %.6e Hz", shift, KP * 0.36));
        end

        // out of range
        for (int fault = 0; fault < 7; fault++) begin
            string name;
            apply(1, 0.8, 1.8);
            enable = 1'b1;
            measure(5, measured);
            earlier = dut.range_messages;

            case (fault)
                0: begin name = "vtune 0.1 V"; vtune = 0.1; end
                1: begin name = "vtune 1.5 V"; vtune = 1.5; end
                2: begin name = "vdd 1.5 V"; vdd = 1.5; end
                3: begin name = "vdd 2.1 V"; vdd = 2.1; end
                4: begin name = "b0 X"; b0 = 1'bx; end
                5: begin name = "b1 Z"; b1 = 1'bz; end
                6: begin name = "enable X"; enable = 1'bx; end
            endcase
            #1;
            check($sformatf("%s flagged", name), all_x() && dut.range_messages == earlier + 1,
                  $sformatf("out_p %b out_n %b freq %g, %0d messages", out_p, out_n, freq,
                            dut.range_messages - earlier));

            #1000;
            case (fault)
                0: begin vtune = 0.05; vdd = 1.7; end
                1: begin vtune = 1.6; vdd = 1.7; end
                2: begin vdd = 1.4; vtune = 0.9; end
                3: begin vdd = 2.2; vtune = 0.9; end
                4: begin b0 = 1'bz; vtune = 0.9; end
                5: begin b1 = 1'bx; vtune = 0.9; end
                6: begin enable = 1'bz; vtune = 0.9; end
            endcase
            #1000;
            check($sformatf("%s held, one message", name), all_x() && dut.range_messages == earlier + 1,
                  $sformatf("out_p %b out_n %b freq %g, %0d messages after a second value", out_p, out_n,
                            freq, dut.range_messages - earlier));

            apply(1, 0.8, 1.8);
            enable = 1'b1;
            #1;
            reference = expected(1, 0.8, 1.8);
            watch_faults = 0;
            watching = 1'b1;
            measure(MEASURE_CYCLES, measured);
            watching = 1'b0;
            check($sformatf("%s recovers", name),
                  agrees(freq, reference, FREQ_TOLERANCE) && agrees(measured, reference, EDGE_TOLERANCE)
                      && watch_faults == 0 && dut.range_messages == earlier + 1,
                  $sformatf("freq %.9e Hz, edges %.9e Hz against %.9e Hz, %0d bad samples", freq, measured,
                            reference, watch_faults));
        end

        // below the lock range
        apply(2, 0.8, 1.8);
        enable = 1'b1;
        #1;
        earlier = dut.lock_messages;
        vtune = 0.3;
        #1;
        reference = expected(2, 0.3, 1.8);
        check("vtune 0.3 V warned once, frequency kept",
              dut.lock_messages == earlier + 1 && agrees(freq, reference, FREQ_TOLERANCE)
                  && !all_x(),
              $sformatf("%0d warnings, freq %.9e Hz against %.9e Hz", dut.lock_messages - earlier, freq,
                        reference));
        vtune = 0.25;
        #1;
        check("vtune 0.25 V in the same excursion, no second warning", dut.lock_messages == earlier + 1,
              $sformatf("%0d warnings", dut.lock_messages - earlier));
        vtune = 0.6;
        #1;
        vtune = 0.45;
        #1;
        check("a second excursion warns again", dut.lock_messages == earlier + 2,
              $sformatf("%0d warnings", dut.lock_messages - earlier));
        vtune = 0.5;
        #1;
        vtune = 1.4;
        #1;
        check("vtune 0.5 and 1.4 V, no warning", dut.lock_messages == earlier + 2,
              $sformatf("%0d warnings", dut.lock_messages - earlier));

        if (failures > 0)
            $fatal(1, "tb_kowhai_vco: FAIL, %0d of %0d checks failed with %s", failures, checks,
                   `KOWHAI_VCO_PARAMS);
        $display("PASS all %0d checks with %s", checks, `KOWHAI_VCO_PARAMS);
        $finish;
    end

endmodule
