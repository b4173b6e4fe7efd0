//------------------------------------------------------------------------------
// record.sv  long records of the rail model
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module record;

    //==========================================================================
    // parameters
    //==========================================================================

    //---- model
    parameter real VOC            = 6.6;
    parameter real CP             = 1.7e-12;
    parameter real Q_DIP          = 0.35e-12;
    parameter real T_DIP_START    = 1.0e-9;
    parameter real T_DIP_END      = 7.0e-9;
    parameter real T_FORWARD      = 9.5e-9;
    parameter real TAU_TRANSFER   = 1.2e-9;
    parameter real RATIO          = 2.0 / 11.0;
    parameter real VOS            = 0.0;
    parameter real TAU_PRE        = 4.0e-9;
    parameter real T_DECISION     = 3.0e-9;
    parameter real T_STROBE       = 0.8e-9;
    parameter real T_STROBE_WIDTH = 11.0e-9;
    parameter real T_CAPTURE      = 8.3e-9;
    parameter real C_LOAD         = 100.0e-12;
    parameter real C_RAIL         = 2.3e-12;
    parameter real R_REST         = 3.0e6;
    parameter real DT             = 0.1e-9;

    //---- run
    parameter real VOUT0          = 0.0;
    parameter real T_STOP         = 10.0e-6;
    parameter real T_EN           = 0.0;
    parameter int  RECORD_EVERY   = 1;
    parameter real ILOAD_DC       = 10.0e-6;
    parameter real VREF_DC        = 1.0;
    parameter real T_CLK          = 50.0e-9;

    localparam real PS = 1.0e12;

    //==========================================================================
    // rail
    //==========================================================================
    logic CLK = 1'b0;
    logic EN  = (T_EN <= 0.0);
    real  VREF = VREF_DC;
    real  ILOAD;
    real  VOUT;

    tobdoublerail_model #(
        .VOC            (VOC),
        .CP             (CP),
        .Q_DIP          (Q_DIP),
        .T_DIP_START    (T_DIP_START),
        .T_DIP_END      (T_DIP_END),
        .T_FORWARD      (T_FORWARD),
        .TAU_TRANSFER   (TAU_TRANSFER),
        .RATIO          (RATIO),
        .VOS            (VOS),
        .TAU_PRE        (TAU_PRE),
        .T_DECISION     (T_DECISION),
        .T_STROBE       (T_STROBE),
        .T_STROBE_WIDTH (T_STROBE_WIDTH),
        .T_CAPTURE      (T_CAPTURE),
        .C_LOAD         (C_LOAD),
        .C_RAIL         (C_RAIL),
        .R_REST         (R_REST),
        .VOUT0          (VOUT0),
        .DT             (DT)
    ) dut (
        .CLK   (CLK),
        .EN    (EN),
        .VREF  (VREF),
        .ILOAD (ILOAD),
        .VOUT  (VOUT)
    );

    //==========================================================================
    // stimulus
    //==========================================================================

    //---- clock and enable
    int edges = 0;

    always begin
        #(T_CLK / 2.0 * PS) CLK = ~CLK;
        edges++;
    end

    initial if (T_EN > 0.0) #(T_EN * PS) EN = 1'b1;

    //---- load profile
    // One line a step, "time_s current_A", held from its time on. Blank lines
    // and lines that start with # are skipped. The load is zero before the
    // first time of a profile.
    real load_time[$];
    real load_current[$];

    task automatic read_profile(input string path);
        int    file, number;
        string line, word, rest;
        real   time_s, current;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "record: cannot open load file %s", path);

        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            if ($sscanf(line, "%s", word) < 1 || word.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%f %f %s", time_s, current, rest) != 2)
                $fatal(1, "record: %s line %0d is not \"time_s current_A\": %s", path, number, line);
            if (time_s < 0.0)
                $fatal(1, "record: %s line %0d: time %g s is negative", path, number, time_s);
            if (load_time.size() > 0 && time_s < load_time[$])
                $fatal(1, "record: %s line %0d: time %g s goes back", path, number, time_s);
            load_time.push_back(time_s);
            load_current.push_back(current);
        end
        $fclose(file);

        if (load_time.size() == 0)
            $fatal(1, "record: %s holds no load line", path);
    endtask

    initial begin : load
        string path;

        if ($value$plusargs("load=%s", path)) begin
            read_profile(path);
            ILOAD = 0.0;
            foreach (load_time[k]) begin
                if (load_time[k] * PS > $realtime)
                    #(load_time[k] * PS - $realtime);
                ILOAD = load_current[k];
            end
        end else begin
            ILOAD = ILOAD_DC;
        end
    end

    //==========================================================================
    // record and figures
    //==========================================================================

    //---- record file
    // Record lines are timed on their own, which keeps a counter off every
    // step. Each is written after the step at its time has landed.
    int  record_file = 0;
    real record_time;

    initial begin : write_record
        string path;

        if (RECORD_EVERY < 1)
            $fatal(1, "record: RECORD_EVERY is %0d, it must be 1 or more", RECORD_EVERY);
        if ($value$plusargs("record=%s", path)) begin
            record_file = $fopen(path, "w");
            if (record_file == 0)
                $fatal(1, "record: cannot write record file %s", path);
            $fdisplay(record_file, "time,vout,fb,pump,phase");
            forever begin
                #(RECORD_EVERY * DT * PS);
                record_time = $realtime / PS;
                $fstrobe(record_file, "%.8e,%.6f,%.6f,%0d,%0d",
                         record_time, VOUT, dut.FB, dut.PUMP, dut.PHASE);
            end
        end
    end

    //---- extremes
    // VOUT is read before this step's update lands, so the value of step k
    // is seen at step k + 1 and the last one at the end of the run.
    real vout_min =  1.0e9;
    real vout_max = -1.0e9;

    always @(dut.tick) begin
        if (VOUT < vout_min) vout_min = VOUT;
        if (VOUT > vout_max) vout_max = VOUT;
    end

    //---- toggles and pairs
    // A toggle whose previous CLK edge also toggled closes a pair, so a run
    // of three back-to-back toggles counts two pairs.
    int   toggles     = 0;
    int   pairs       = 0;
    int   toggle_edge = -2;
    logic phase_seen  = 1'b0;

    always @(dut.PHASE) begin
        if (dut.PHASE !== phase_seen && !$isunknown(dut.PHASE)) begin
            phase_seen = dut.PHASE;
            toggles++;
            if (edges == toggle_edge + 1) pairs++;
            toggle_edge = edges;
        end
    end

    //---- end of run
    // The run stops half a step past T_STOP, so the record line of the last
    // step is out before the file closes.
    initial begin
        #((T_STOP + DT / 2.0) * PS);
        if (VOUT < vout_min) vout_min = VOUT;
        if (VOUT > vout_max) vout_max = VOUT;
        if (record_file != 0) $fclose(record_file);

        $display("vout_min_v = %.6f", vout_min);
        $display("vout_max_v = %.6f", vout_max);
        $display("toggles = %0d", toggles);
        $display("pairs = %0d", pairs);
        $finish;
    end
endmodule
