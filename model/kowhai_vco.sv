// Real-number model of the kowhai-tank VCO.

`timescale 1ps/1fs

`ifndef KOWHAI_VCO_PARAMS
`define KOWHAI_VCO_PARAMS "params/typical.svh"
`endif

module kowhai_vco (
    input  logic enable,
    input  logic b1, b0,
    input  real  vtune,     // V
    input  real  vdd,       // V
    output logic out_p, out_n,
    output real  freq       // Hz
);

`include `KOWHAI_VCO_PARAMS

    // OPERATING RANGE
    localparam real VTUNE_MIN = 0.2;
    localparam real VTUNE_MAX = 1.4;
    localparam real VDD_MIN = 1.62;
    localparam real VDD_MAX = 1.98;

    // Below the lock range the tuning curve may rise with vtune, so a PLL that
    // settles there has its loop polarity inverted. The model warns and goes on.
    localparam real VTUNE_LOCK_MIN = 0.5;

    localparam real VTUNE_REF = 0.8;
    localparam real VDD_REF = 1.8;
    localparam real PS_PER_S = 1.0e12;

    // STATE
    integer range_messages = 0;     // read by testbenches
    integer lock_messages = 0;      // read by testbenches
    logic below_lock = 1'b0;
    logic running = 1'b0;
    logic enable_bad = 1'b0, b1_bad = 1'b0, b0_bad = 1'b0;
    logic vtune_bad = 1'b0, vdd_bad = 1'b0;
    real f0, k1, k2, k3;
    real next_edge;

    function automatic real not_a_number();
        return 0.0 / 0.0;
    endfunction

    task automatic complain(input string text);
        range_messages = range_messages + 1;
        $error("kowhai_vco: %s", text);
    endtask

    // INPUTS
    // Start-up and bias settling are not modelled. The circuit takes about
    // 10 ns to start, and its bias filter about 30 us to settle after
    // power-up or a band change.
    always begin
        if ($isunknown(enable) && !enable_bad)
            complain($sformatf("enable is %b, it must be 0 or 1", enable));
        enable_bad = $isunknown(enable);

        if (enable === 1'b1) begin
            if ($isunknown(b1) && !b1_bad)
                complain($sformatf("b1 is %b, it must be 0 or 1", b1));
            if ($isunknown(b0) && !b0_bad)
                complain($sformatf("b0 is %b, it must be 0 or 1", b0));
            if (!(vtune >= VTUNE_MIN && vtune <= VTUNE_MAX) && !vtune_bad)
                complain($sformatf("vtune at %g V is outside its range of %g to %g V",
                                   vtune, VTUNE_MIN, VTUNE_MAX));
            if (!(vdd >= VDD_MIN && vdd <= VDD_MAX) && !vdd_bad)
                complain($sformatf("vdd at %g V is outside its range of %g to %g V",
                                   vdd, VDD_MIN, VDD_MAX));
            if (vtune >= VTUNE_MIN && vtune < VTUNE_LOCK_MIN && !below_lock) begin
                lock_messages = lock_messages + 1;
                $warning("kowhai_vco: vtune at %g V is below the lock range from %g V, where Kvco can be positive",
                         vtune, VTUNE_LOCK_MIN);
            end
            below_lock = vtune >= VTUNE_MIN && vtune < VTUNE_LOCK_MIN;
            b1_bad = $isunknown(b1);
            b0_bad = $isunknown(b0);
            vtune_bad = !(vtune >= VTUNE_MIN && vtune <= VTUNE_MAX);
            vdd_bad = !(vdd >= VDD_MIN && vdd <= VDD_MAX);
        end else begin
            {b1_bad, b0_bad, vtune_bad, vdd_bad, below_lock} = 5'b00000;
        end

        if (enable === 1'b0) begin
            running = 1'b0;
            disable edges;
            out_p = 1'b0;
            out_n = 1'b0;
            freq = 0.0;
        end else if (enable_bad || b1_bad || b0_bad || vtune_bad || vdd_bad) begin
            running = 1'b0;
            disable edges;
            out_p = 1'bx;
            out_n = 1'bx;
            freq = not_a_number();
        end else begin
            // FREQUENCY
            case ({b1, b0})
                2'b00: begin f0 = F0_B0; k1 = K1_B0; k2 = K2_B0; k3 = K3_B0; end
                2'b01: begin f0 = F0_B1; k1 = K1_B1; k2 = K2_B1; k3 = K3_B1; end
                2'b10: begin f0 = F0_B2; k1 = K1_B2; k2 = K2_B2; k3 = K3_B2; end
                2'b11: begin f0 = F0_B3; k1 = K1_B3; k2 = K2_B3; k3 = K3_B3; end
            endcase
            freq = f0 + k1 * (vtune - VTUNE_REF) + k2 * (vtune - VTUNE_REF) ** 2
                 + k3 * (vtune - VTUNE_REF) ** 3 + KP * (vdd - VDD_REF);

            // Stop on a frequency at or below zero, which would run the edge
            // loop without delay and hold time still.
            if (!(freq > 0.0))
                $fatal(1, "kowhai_vco: frequency %g Hz at band %0d, vtune %g V, vdd %g V is not positive, %s",
                       freq, {b1, b0}, vtune, vdd, "so the parameter file is wrong");
            running = 1'b1;
        end

        @(enable, b1, b0, vtune, vdd);
    end

    // EDGES
    // Edge times are kept as reals and each delay is taken from the ideal
    // time, so rounding to the time precision does not build up. The half
    // period is set by the frequency in force at each edge.
    always begin : edges
        wait (running);
        next_edge = $realtime;
        out_p = 1'b0;
        out_n = 1'b1;
        forever begin
            next_edge = next_edge + 0.5 * PS_PER_S / freq;
            #(next_edge - $realtime);
            out_p = ~out_p;
            out_n = ~out_n;
        end
    end

endmodule
