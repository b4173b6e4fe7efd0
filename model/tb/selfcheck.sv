//------------------------------------------------------------------------------
// selfcheck.sv  known answers of the rail model
//------------------------------------------------------------------------------
`timescale 1ps/1fs

//==============================================================================
// figures of one rail
//==============================================================================
module watch #(
    parameter real T_FROM = 0.0,
    parameter real V_HIGH = 6.6
) (
    input int   tick,
    input real  VOUT,
    input logic STROBE,
    input logic CAPTURE,
    input logic PUMP,
    input logic PHASE
);
    localparam real PS = 1.0e12;

    //---- every step
    // VOUT is a real and can never be unknown, so it is held to its range
    // instead, NaN included. The value before the first step starts high, so
    // the first step is never a rise.
    real vout_min     = 1.0e9;
    real vout_sum     = 0.0;
    int  samples      = 0;
    int  rises        = 0;
    int  out_of_range = 0;
    real vout_before  = 1.0e9;
    bit  in_window    = 1'b0;

    initial #(T_FROM * PS) in_window = 1'b1;

    always @(tick) begin
        if (in_window) begin
            if (VOUT < vout_min) vout_min = VOUT;
            vout_sum += VOUT;
            samples++;
        end
        if (VOUT > vout_before) rises++;
        if (!(VOUT >= 0.0 && VOUT <= V_HIGH)) out_of_range++;
        vout_before = VOUT;
    end

    function real vout_mean();
        return samples > 0 ? vout_sum / samples : 0.0;
    endfunction

    //---- toggles and captures
    int   toggles         = 0;
    int   toggles_window  = 0;
    int   captures_window = 0;
    logic phase_seen      = 1'b0;

    always @(PHASE) begin
        if (PHASE !== phase_seen && !$isunknown(PHASE)) begin
            phase_seen = PHASE;
            toggles++;
            if (in_window) toggles_window++;
        end
    end

    always @(posedge CAPTURE)
        if (in_window) captures_window++;

    //---- unknowns after the first strobe
    // Every change is tested, and every strobe tests all four, which also
    // catches a signal that sits unknown without changing. Icarus 13 finds a
    // concatenation of known bits unknown, so each signal is tested on its own.
    bit strobed  = 1'b0;
    int unknowns = 0;

    always @(posedge STROBE) strobed = 1'b1;

    always @(STROBE or CAPTURE or PUMP or PHASE)
        if (strobed && ($isunknown(STROBE) || $isunknown(CAPTURE) || $isunknown(PUMP) || $isunknown(PHASE)))
            unknowns++;
endmodule

//==============================================================================
// testbench
//==============================================================================
module selfcheck;
    localparam real PS       = 1.0e12;
    localparam real T_RUN    = 15.0e-6;
    localparam real T_HALF   = 25.0e-9;
    localparam real T_SETTLE = 12.0e-6;
    localparam real T_REG    = 3.0e-6;

    // typical values, as in the model
    localparam real VOC      = 6.6;
    localparam real CP       = 1.7e-12;
    localparam real RATIO    = 2.0 / 11.0;
    localparam real C_TOTAL  = 100.0e-12 + 2.3e-12;
    localparam real R_REST   = 3.0e6;

    // Small packets resolve the offset: 0.2 pF moves VOUT by about 2 mV a
    // toggle against 27.5 mV for 5 mV of offset. The dip is scaled with CP.
    localparam real CP_SMALL    = 0.2e-12;
    localparam real Q_DIP_SMALL = 0.04e-12;
    localparam real I_SMALL     = 2.0e-6;

    //---- stimulus
    logic CLK = 1'b0;

    always #(T_HALF * PS) CLK = ~CLK;

    //==========================================================================
    // rails
    //==========================================================================

    //---- open loop
    // VREF at 2 V holds PUMP at 1, so the pump toggles at every edge. From
    // 5.5 V both loads settle within 0.5 mV in 8 time constants (12 us).
    real vout_open_10, vout_open_50;

    tobdoublerail_model #(.R_REST(1.0e15), .VOUT0(5.5)) open_10 (
        .CLK(CLK), .EN(1'b1), .VREF(2.0), .ILOAD(10.0e-6), .VOUT(vout_open_10));
    tobdoublerail_model #(.R_REST(1.0e15), .VOUT0(5.5)) open_50 (
        .CLK(CLK), .EN(1'b1), .VREF(2.0), .ILOAD(50.0e-6), .VOUT(vout_open_50));

    //---- regulation, small packets
    real vout_small_pos, vout_small_neg, vout_small_zero;

    tobdoublerail_model #(.CP(CP_SMALL), .Q_DIP(Q_DIP_SMALL), .VOS(5.0e-3), .VOUT0(5.5)) small_pos (
        .CLK(CLK), .EN(1'b1), .VREF(1.0), .ILOAD(I_SMALL), .VOUT(vout_small_pos));
    tobdoublerail_model #(.CP(CP_SMALL), .Q_DIP(Q_DIP_SMALL), .VOS(-5.0e-3), .VOUT0(5.5)) small_neg (
        .CLK(CLK), .EN(1'b1), .VREF(1.0), .ILOAD(I_SMALL), .VOUT(vout_small_neg));
    tobdoublerail_model #(.CP(CP_SMALL), .Q_DIP(Q_DIP_SMALL), .VOS(0.0), .VOUT0(5.5)) small_zero (
        .CLK(CLK), .EN(1'b1), .VREF(1.0), .ILOAD(I_SMALL), .VOUT(vout_small_zero));

    //---- regulation, typical packets
    real vout_typical;

    tobdoublerail_model #(.VOUT0(5.5)) typical (
        .CLK(CLK), .EN(1'b1), .VREF(1.0), .ILOAD(10.0e-6), .VOUT(vout_typical));

    //---- enable held low
    real vout_off;

    tobdoublerail_model #(.VOUT0(5.5)) off (
        .CLK(CLK), .EN(1'b0), .VREF(1.0), .ILOAD(1.0e-6), .VOUT(vout_off));

    //==========================================================================
    // figures
    //==========================================================================
    watch #(.T_FROM(T_SETTLE)) watch_open_10 (
        .tick(open_10.tick), .VOUT(vout_open_10), .STROBE(open_10.STROBE),
        .CAPTURE(open_10.CAPTURE), .PUMP(open_10.PUMP), .PHASE(open_10.PHASE));
    watch #(.T_FROM(T_SETTLE)) watch_open_50 (
        .tick(open_50.tick), .VOUT(vout_open_50), .STROBE(open_50.STROBE),
        .CAPTURE(open_50.CAPTURE), .PUMP(open_50.PUMP), .PHASE(open_50.PHASE));
    watch #(.T_FROM(T_REG)) watch_small_pos (
        .tick(small_pos.tick), .VOUT(vout_small_pos), .STROBE(small_pos.STROBE),
        .CAPTURE(small_pos.CAPTURE), .PUMP(small_pos.PUMP), .PHASE(small_pos.PHASE));
    watch #(.T_FROM(T_REG)) watch_small_neg (
        .tick(small_neg.tick), .VOUT(vout_small_neg), .STROBE(small_neg.STROBE),
        .CAPTURE(small_neg.CAPTURE), .PUMP(small_neg.PUMP), .PHASE(small_neg.PHASE));
    watch #(.T_FROM(T_REG)) watch_small_zero (
        .tick(small_zero.tick), .VOUT(vout_small_zero), .STROBE(small_zero.STROBE),
        .CAPTURE(small_zero.CAPTURE), .PUMP(small_zero.PUMP), .PHASE(small_zero.PHASE));
    watch #(.T_FROM(T_REG)) watch_typical (
        .tick(typical.tick), .VOUT(vout_typical), .STROBE(typical.STROBE),
        .CAPTURE(typical.CAPTURE), .PUMP(typical.PUMP), .PHASE(typical.PHASE));
    watch #(.T_FROM(0.0)) watch_off (
        .tick(off.tick), .VOUT(vout_off), .STROBE(off.STROBE),
        .CAPTURE(off.CAPTURE), .PUMP(off.PUMP), .PHASE(off.PHASE));

    //==========================================================================
    // checks
    //==========================================================================
    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) passed++;
        else    failed++;
        $display("%s  %s: %s", ok ? "pass" : "FAIL", name, detail);
    endtask

    task automatic check_value(input string name, input real value, input real expected,
                               input real tolerance, input string unit);
        check(name, value - expected <= tolerance && expected - value <= tolerance,
              $sformatf("%.4f %s, expected %.4f +- %.4f", value, unit, expected, tolerance));
    endtask

    task automatic check_count(input string name, input int value, input int expected);
        check(name, value == expected, $sformatf("%0d, expected %0d", value, expected));
    endtask

    //---- open loop
    // The lowest point of a cycle is VOUT at the forward transfer, where the
    // net packet CP*(VOC - VOUT) equals the load's charge of one 25 ns edge
    // interval, so it lies at VOC - ILOAD*ROUT with ROUT = 25 ns/CP.
    task automatic check_open(input string name, input real load, input real vout_min,
                              input int toggles, input int captures);
        check_value({name, ": lowest VOUT"}, vout_min, VOC - load * T_HALF / CP, 2.0e-3, "V");
        check({name, ": a toggle at every capture edge"}, toggles == captures && captures > 0,
              $sformatf("%0d toggles, %0d capture edges", toggles, captures));
    endtask

    //---- regulation
    // The mean sits at (VREF + VOS)/RATIO within one packet at that level.
    task automatic check_regulation(input string name, input real offset, input real cp,
                                    input real vout_mean);
        real target;

        target = (1.0 + offset) / RATIO;
        check_value({name, ": mean VOUT"}, vout_mean, target, cp * (VOC - target) / C_TOTAL, "V");
    endtask

    //---- enable held low
    // Only R_REST and the load drain C_LOAD + C_RAIL, so VOUT decays toward
    // -ILOAD*R_REST with the time constant R_REST*C.
    task automatic check_off;
        real load, expected;

        load     = 1.0e-6;
        expected = (5.5 + load * R_REST) * $exp(-T_RUN / (R_REST * C_TOTAL)) - load * R_REST;
        check_value("EN low: VOUT at the end of the run", vout_off, expected, 1.0e-3, "V");
        check_count("EN low: steps on which VOUT rises", watch_off.rises, 0);
        check_count("EN low: toggles", watch_off.toggles, 0);
        check_count("EN low: unknown PUMP, PHASE, STROBE or CAPTURE after the first strobe",
                    watch_off.unknowns, 0);
        check_count("EN low: steps with VOUT outside 0 to VOC", watch_off.out_of_range, 0);
        check("EN low: the comparator strobes and asks for packets",
              watch_off.strobed && off.PUMP === 1'b1,
              $sformatf("strobed %0d, PUMP %b", watch_off.strobed, off.PUMP));
    endtask

    //---- run
    initial begin
        #(T_RUN * PS);

        check_open("open loop, 10 uA", 10.0e-6, watch_open_10.vout_min,
                   watch_open_10.toggles_window, watch_open_10.captures_window);
        check_open("open loop, 50 uA", 50.0e-6, watch_open_50.vout_min,
                   watch_open_50.toggles_window, watch_open_50.captures_window);
        check_regulation("regulation, small packets, VOS +5 mV", 5.0e-3, CP_SMALL,
                         watch_small_pos.vout_mean());
        check_regulation("regulation, small packets, VOS -5 mV", -5.0e-3, CP_SMALL,
                         watch_small_neg.vout_mean());
        check_regulation("regulation, small packets, VOS 0", 0.0, CP_SMALL,
                         watch_small_zero.vout_mean());
        check_regulation("regulation, typical packets, 10 uA", 0.0, CP,
                         watch_typical.vout_mean());
        check_off;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "selfcheck: %0d checks failed", failed);
        $finish;
    end
endmodule
