//------------------------------------------------------------------------------
// tobdoublerail.sv  real-number model of the regulated rail
//------------------------------------------------------------------------------
`timescale 1ps/1fs

// Every analog state advances on the shared step DT. The preamplifier lag and
// the transfer use exact exponentials and the dip is shared exactly between
// steps, so DT sets timing, not charge. A forward transfer begins within one
// step of its instant, pump current reaches VOUT one step after the step it
// belongs to, and a strobe reads the preamplifier as it was up to one step
// before. Run time is proportional to 1/DT, 40 to 60 s of CPU for a 1 ms
// record at 0.1 ns.

//==============================================================================
// clock generator
//==============================================================================
module clkgen_model #(
    parameter real T_STROBE       = 0.8e-9,
    parameter real T_STROBE_WIDTH = 11.0e-9,
    parameter real T_CAPTURE      = 8.3e-9
) (
    input  logic CLK,
    input  logic EN,
    input  logic PUMP,
    output logic STROBE,
    output logic CAPTURE,
    output logic PHASE
);
    localparam real PS = 1.0e12;

    //---- delay line
    // The copies are transport delays that start at 0, so with CLK low at
    // time zero no output is ever unknown.
    logic clk_width   = 1'b0;
    logic clk_capture = 1'b0;
    logic strobe      = 1'b0;
    logic strobe_window;

    always @(CLK) clk_width   <= #(T_STROBE_WIDTH * PS) CLK;
    always @(CLK) clk_capture <= #(T_CAPTURE * PS) CLK;

    assign strobe_window = CLK ^ clk_width;
    always @(strobe_window) strobe <= #(T_STROBE * PS) strobe_window;

    assign STROBE  = strobe;
    assign CAPTURE = CLK ~^ clk_capture;

    //---- enable synchroniser and phase flop
    // The cell's flops have no reset and both phases are rest states, so both start at 0.
    logic ens   = 1'b0;
    logic phase = 1'b0;

    always_ff @(posedge CLK)     ens   <= EN;
    always_ff @(posedge CAPTURE) phase <= phase ^ (PUMP & ens);

    assign PHASE = phase;
endmodule

//==============================================================================
// comparator
//==============================================================================
module comparator_model #(
    parameter real VOS        = 0.0,
    parameter real TAU_PRE    = 4.0e-9,
    parameter real T_DECISION = 3.0e-9,
    parameter real DT         = 0.1e-9
) (
    input  int   tick,
    input  logic STROBE,
    input  real  INP,
    input  real  INN,
    output logic PUMP
);
    localparam real PS     = 1.0e12;
    localparam real HOLD   = $exp(-DT / TAU_PRE);
    localparam real SETTLE = 1.0 - HOLD;

    real  x    = 0.0;
    logic pump = 1'b0;

    //---- preamplifier lag
    always @(tick) x <= x * HOLD + (INP - INN) * SETTLE;

    //---- latch decision, held by the SR latch
    always @(posedge STROBE) pump <= #(T_DECISION * PS) (x < VOS);

    assign PUMP = pump;
endmodule

//==============================================================================
// divider
//==============================================================================
module divider_model #(
    parameter real RATIO = 2.0 / 11.0
) (
    input  real VOUT,
    output real FB
);
    assign FB = RATIO * VOUT;
endmodule

//==============================================================================
// pump
//==============================================================================
module pump_model #(
    parameter real VOC          = 6.6,
    parameter real CP           = 1.7e-12,
    parameter real Q_DIP        = 0.35e-12,
    parameter real T_DIP_START  = 1.0e-9,
    parameter real T_DIP_END    = 7.0e-9,
    parameter real T_FORWARD    = 9.5e-9,
    parameter real TAU_TRANSFER = 1.2e-9,
    parameter real DT           = 0.1e-9
) (
    input  int   tick,
    input  logic PHASE,
    input  real  VOUT,
    output real  IPUMP
);
    localparam real PS          = 1.0e12;
    localparam real EMPTYING    = 1.0 - $exp(-DT / TAU_TRANSFER);
    localparam real DIP_CURRENT = Q_DIP / (T_DIP_END - T_DIP_START);

    //---- packet of one toggle
    // Each toggle runs its own timers, and the dips and forward charges of
    // overlapping packets add up in the shared state below.
    int   dips_on   = 0;
    real  dip_base  = 0.0;
    real  dip_from  = 0.0;
    real  arrived   = 0.0;
    logic phase_now = 1'b0;
    event woken;

    // The dip drawn so far is piecewise linear in time, so a step takes
    // exactly its share of a window that starts or ends inside it.
    task automatic bend_dip(input int change);
        real now;

        now      = $realtime / PS;
        dip_base = dip_base + dips_on * DIP_CURRENT * (now - dip_from);
        dip_from = now;
        dips_on += change;
        -> woken;
    endtask

    task automatic forward;
        arrived += CP * (VOC - VOUT) + Q_DIP;
        -> woken;
    endtask

    always @(PHASE) begin
        if (PHASE !== phase_now && !$isunknown(PHASE)) begin
            phase_now = PHASE;
            fork
                #(T_DIP_START * PS) bend_dip(1);
                #(T_DIP_END * PS)   bend_dip(-1);
                #(T_FORWARD * PS)   forward;
            join_none
        end
    end

    //---- transfer into VOUT
    // The pump sleeps whenever a step has nothing to move, because a step on
    // every tick would cost a large share of the run time. The last ppm of a
    // packet goes out in one step, which keeps the charge exact and lets the
    // reservoir reach zero.
    localparam real Q_REST = 1.0e-6 * CP;

    real reservoir = 0.0;
    real dip_drawn = 0.0;
    initial IPUMP = 0.0;

    always begin : transfer
        real dip, delivered;

        @(tick);
        if (dips_on == 0) begin
            dip       = dip_base - dip_drawn;
            dip_drawn = dip_base;
        end else begin
            dip       = dip_base + dips_on * DIP_CURRENT * (tick * DT - dip_from) - dip_drawn;
            dip_drawn = dip_drawn + dip;
        end
        delivered = reservoir * EMPTYING;
        reservoir = reservoir - delivered + arrived;
        arrived   = 0.0;

        if (reservoir < Q_REST && reservoir > -Q_REST) begin
            delivered = delivered + reservoir;
            reservoir = 0.0;
        end
        IPUMP <= (delivered - dip) / DT;

        if (dips_on == 0 && reservoir == 0.0 && delivered == 0.0 && dip == 0.0) begin
            dip_base  = 0.0;
            dip_drawn = 0.0;
            @(woken);
        end
    end
endmodule

//==============================================================================
// regulated rail
//==============================================================================
module tobdoublerail_model #(
    // pump
    parameter real VOC            = 6.6,
    parameter real CP             = 1.7e-12,
    parameter real Q_DIP          = 0.35e-12,
    parameter real T_DIP_START    = 1.0e-9,
    parameter real T_DIP_END      = 7.0e-9,
    parameter real T_FORWARD      = 9.5e-9,
    parameter real TAU_TRANSFER   = 1.2e-9,
    // divider and comparator
    parameter real RATIO          = 2.0 / 11.0,
    parameter real VOS            = 0.0,
    parameter real TAU_PRE        = 4.0e-9,
    parameter real T_DECISION     = 3.0e-9,
    // clock generator
    parameter real T_STROBE       = 0.8e-9,
    parameter real T_STROBE_WIDTH = 11.0e-9,
    parameter real T_CAPTURE      = 8.3e-9,
    // output node
    parameter real C_LOAD         = 100.0e-12,
    parameter real C_RAIL         = 2.3e-12,
    parameter real R_REST         = 3.0e6,
    parameter real VOUT0          = 0.0,
    parameter real DT             = 0.1e-9
) (
    input  logic CLK,
    input  logic EN,
    input  real  VREF,
    input  real  ILOAD,
    output real  VOUT
);
    localparam real PS     = 1.0e12;
    localparam real V_SINK = 0.1;

    logic PUMP, PHASE, STROBE, CAPTURE;
    real  FB, IPUMP;

    //---- shared time step
    // Every block steps on a change of tick and writes its state nonblocking,
    // so no block reads another's state of the same step.
    int tick = 0;

    always #(DT * PS) tick <= tick + 1;

    //---- blocks
    clkgen_model #(
        .T_STROBE       (T_STROBE),
        .T_STROBE_WIDTH (T_STROBE_WIDTH),
        .T_CAPTURE      (T_CAPTURE)
    ) clkgen (
        .CLK     (CLK),
        .EN      (EN),
        .PUMP    (PUMP),
        .STROBE  (STROBE),
        .CAPTURE (CAPTURE),
        .PHASE   (PHASE)
    );

    comparator_model #(
        .VOS        (VOS),
        .TAU_PRE    (TAU_PRE),
        .T_DECISION (T_DECISION),
        .DT         (DT)
    ) comparator (
        .tick   (tick),
        .STROBE (STROBE),
        .INP    (FB),
        .INN    (VREF),
        .PUMP   (PUMP)
    );

    divider_model #(
        .RATIO (RATIO)
    ) divider (
        .VOUT (VOUT),
        .FB   (FB)
    );

    pump_model #(
        .VOC          (VOC),
        .CP           (CP),
        .Q_DIP        (Q_DIP),
        .T_DIP_START  (T_DIP_START),
        .T_DIP_END    (T_DIP_END),
        .T_FORWARD    (T_FORWARD),
        .TAU_TRANSFER (TAU_TRANSFER),
        .DT           (DT)
    ) pump (
        .tick  (tick),
        .PHASE (PHASE),
        .VOUT  (VOUT),
        .IPUMP (IPUMP)
    );

    //---- output node
    // The sink gives way below a few hundred mV, as the transistor benches'
    // sink does, so the load alone never drives VOUT below 0 V. Above
    // 20 V_SINK the give-way term is under 3e-9 and its exponential is
    // skipped, because a system function call on every step is a large share
    // of the run time.
    localparam real C_TOTAL = C_LOAD + C_RAIL;
    localparam real V_FULL  = 20.0 * V_SINK;

    initial VOUT = VOUT0;

    always @(tick)
        if (VOUT > V_FULL)
            VOUT <= VOUT + DT * (IPUMP - ILOAD - VOUT / R_REST) / C_TOTAL;
        else
            VOUT <= VOUT + DT * (IPUMP - ILOAD * (1.0 - $exp(-((VOUT > 0.0) ? VOUT : 0.0) / V_SINK))
                                 - VOUT / R_REST) / C_TOTAL;
endmodule
