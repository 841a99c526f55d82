// Conversion control testbench

`timescale 1ns / 1ps

module conversion_control_tb;

    // Latencies of the design, in CLK edges
    // A falling edge of OSC recorded after edge f is acted on at edge f + 4,
    // a rise of PD after edge p at edge p + 3. A release after edge r starts
    // the conversion at edge r + 3, and blanking ends at edge r + 807, so the
    // first edge taken is one recorded after edge r + 804.
    localparam real    CLK_PERIOD   = 62.5;
    localparam real    CLK_PHASE    = 3.1;
    localparam longint OSC_LATENCY  = 4;
    localparam longint PD_LATENCY   = 3;
    localparam longint FIRST_TAKEN  = 804;
    localparam longint FIRST_TIMER  = 807;
    localparam longint SHORT_CYCLES = 16;
    localparam longint TIMEOUT      = 64'd1 << 22;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        PD = 1'b1;
    logic        OSC;
    logic [6:0]  NPER = 7'd4;
    logic        DONE;
    logic        FAULT;
    logic [31:0] COUNT;

    conversion_control dut (
        .CLK   (CLK),
        .RST_N (RST_N),
        .PD    (PD),
        .OSC   (OSC),
        .NPER  (NPER),
        .DONE  (DONE),
        .COUNT (COUNT),
        .FAULT (FAULT)
    );

    int failures = 0;
    int checks = 0;
    int seed = 20261222;

    // Run CLK, which can stop while low
    bit     clock_run = 1'b1;
    longint edges = 0;

    initial begin
        #(CLK_PHASE);
        forever begin
            if (clock_run)
                CLK = 1'b1;
            #(CLK_PERIOD / 2);
            CLK = 1'b0;
            #(CLK_PERIOD / 2);
        end
    end

    always @(posedge CLK)
        edges++;

    // Oscillator model
    // OSC is high while charging and low while discharging. PD forces it low
    // after osc_force_delay and stops it; a release restarts it.
    real osc_period      = 2518.75;
    real osc_first       = 1790.0;
    real osc_settle      = 0.0;
    real osc_tau         = 2000.0;
    real osc_jitter      = 0.0;
    int  osc_stop        = -1;
    real osc_force_delay = 0.5;
    real osc_schedule[$];

    logic osc_free = 1'b0;
    logic pd_buffered = 1'b1;

    always @(PD)
        pd_buffered <= #(osc_force_delay) PD;

    assign OSC = osc_free & ~pd_buffered;

    // Move a time off the CLK edges, to keep every sample order defined
    function automatic real off_edge(input real at);
        real phase;
        phase = (at - CLK_PHASE) - CLK_PERIOD * $floor((at - CLK_PHASE) / CLK_PERIOD);
        if (phase < 0.003 || phase > CLK_PERIOD - 0.003)
            return at + 0.01;
        return at;
    endfunction

    task automatic wait_until(input real at);
        if (at > $realtime)
            #(at - $realtime);
    endtask

    function automatic real jitter();
        return osc_jitter * (($random(seed) % 1000) / 1000.0);
    endfunction

    task automatic run_oscillator();
        real start;
        real next_fall;
        real period;
        int  falls;

        start = $realtime;
        falls = 0;
        wait_until(off_edge(start + 20.0));
        osc_free = 1'b1;
        if (osc_schedule.size() > 0)
            next_fall = start + osc_schedule[0];
        else
            next_fall = start + osc_first + jitter();

        while (osc_stop < 0 || falls < osc_stop) begin
            wait_until(off_edge(next_fall));
            osc_free = 1'b0;
            falls++;
            if (osc_schedule.size() > 0) begin
                if (falls >= osc_schedule.size())
                    break;
                period = osc_schedule[falls] - osc_schedule[falls - 1];
            end else begin
                period = osc_period * (1.0 + osc_settle * $exp(-(next_fall - start) / osc_tau)) + jitter();
            end
            wait_until(off_edge(next_fall + period / 2));
            osc_free = 1'b1;
            next_fall = next_fall + period;
        end
    endtask

    initial forever begin
        @(negedge PD);
        fork
            run_oscillator();
            @(posedge PD);
        join_any
        disable fork;
        osc_free = 1'b0;
    end

    // Record what the design can see
    longint   release_edge = -1;
    longint   pd_rise_edge = -1;
    int       release_nper = 4;
    real      release_time = 0.0;
    longint   falls[$];

    always @(negedge PD) begin
        release_edge = edges;
        release_time = $realtime;
        release_nper = NPER;
        pd_rise_edge = -1;
        falls.delete();
    end

    always @(negedge RST_N)
        release_edge = -1;

    always @(posedge PD)
        if (pd_rise_edge < 0)
            pd_rise_edge = edges;

    real last_fall_time = 0.0;

    always @(negedge OSC)
        if (release_edge >= 0) begin
            falls.push_back(edges);
            last_fall_time = $realtime;
        end

    // Reference model
    function automatic int clamp_nper(input int value);
        if (value < 4)
            return 4;
        if (value > 64)
            return 64;
        return value;
    endfunction

    task automatic predict(output bit done, output bit fault,
                           output longint count, output longint end_edge);
        longint r;
        longint deadline;
        longint last_fall;
        longint start_fall;
        int     stage;
        int     counted;
        int     target;

        done = 1'b0;
        fault = 1'b0;
        count = 0;
        end_edge = -1;
        r = release_edge;
        if (r < 0)
            return;

        // Find the end of the conversion from the recorded edges
        target = clamp_nper(release_nper);
        deadline = r + FIRST_TIMER + TIMEOUT;
        stage = 0;
        counted = 0;
        last_fall = 0;
        start_fall = 0;
        for (int i = 0; i < falls.size(); i++) begin
            if (falls[i] < r + FIRST_TAKEN)
                continue;
            if (falls[i] + OSC_LATENCY > deadline)
                break;
            if (stage > 0 && falls[i] - last_fall < SHORT_CYCLES) begin
                end_edge = falls[i] + OSC_LATENCY;
                fault = 1'b1;
                break;
            end
            if (stage == 0) begin
                stage = 1;
            end else if (stage == 1) begin
                stage = 2;
                start_fall = falls[i];
            end else begin
                counted++;
                if (counted == target) begin
                    end_edge = falls[i] + OSC_LATENCY;
                    count = falls[i] - start_fall;
                    break;
                end
            end
            last_fall = falls[i];
            deadline = falls[i] + OSC_LATENCY + TIMEOUT;
        end
        if (end_edge < 0) begin
            end_edge = deadline;
            fault = 1'b1;
        end

        // Apply a power-down seen before the end
        if (PD && pd_rise_edge >= 0 && edges > pd_rise_edge) begin
            if (pd_rise_edge == r) begin
                end_edge = -1;
                fault = 1'b0;
                return;
            end
            if (pd_rise_edge + PD_LATENCY <= end_edge) begin
                end_edge = pd_rise_edge + PD_LATENCY;
                fault = 1'b1;
            end
        end
        done = (edges >= end_edge);
    endtask

    // Compare the outputs with the model
    string case_name = "";

    task automatic fail(input string what);
        failures++;
        $display("  FAIL %s at %0.1f ns: %s", case_name, $realtime, what);
    endtask

    task automatic check_outputs(input string where);
        bit     done;
        bit     fault;
        longint count;
        longint end_edge;

        predict(done, fault, count, end_edge);
        checks++;
        if (DONE !== done)
            fail($sformatf("%s: DONE is %b, model %b", where, DONE, done));
        else if (done && FAULT !== fault)
            fail($sformatf("%s: FAULT is %b, model %b", where, FAULT, fault));
        else if (!done && FAULT !== 1'b0)
            fail($sformatf("%s: FAULT is %b without DONE", where, FAULT));
        else if (done && !fault && COUNT !== count[31:0])
            fail($sformatf("%s: COUNT is %0d, model %0d", where, COUNT, count));
    endtask

    task automatic expect_fault(input string what);
        bit     done;
        bit     fault;
        longint count;
        longint end_edge;

        checks++;
        if (!(DONE === 1'b1 && FAULT === 1'b1)) begin
            predict(done, fault, count, end_edge);
            fail($sformatf("%s: DONE %b FAULT %b COUNT %0d, model %b %b %0d ending at edge %0d of %0d",
                           what, DONE, FAULT, COUNT, done, fault, count, end_edge, edges));
        end
    endtask

    task automatic check_zero(input string where);
        checks++;
        if (DONE !== 1'b0 || FAULT !== 1'b0 || COUNT !== 32'd0)
            fail($sformatf("%s: outputs DONE %b FAULT %b COUNT %0d, not zero", where, DONE, FAULT, COUNT));
    endtask

    // Check every rising DONE against the model
    // This holds any result with FAULT clear to the model's count, which
    // covers every power-down case.
    always @(posedge DONE) begin
        #0.01;
        check_outputs("DONE rose");
    end

    // Drive PD at a time kept off the CLK edges
    // Each step waits 10 ps after PD moves, so the recorders have run.
    task automatic release_at(input real at);
        wait_until(off_edge(at));
        PD = 1'b0;
        #(0.01);
    endtask

    task automatic sleep_at(input real at);
        wait_until(off_edge(at));
        PD = 1'b1;
        #(0.01);
    endtask

    task automatic pulse_pd(input real at, input real width);
        sleep_at(at);
        wait_until(off_edge($realtime + width));
        PD = 1'b0;
    endtask

    function automatic real edge_time(input longint edge_number);
        return CLK_PHASE + (edge_number - 1) * CLK_PERIOD;
    endfunction

    // Set a settled oscillator
    task automatic set_oscillator(input real period_ns);
        osc_period = period_ns;
        osc_first = 0.71 * period_ns;
        osc_settle = 0.0;
        osc_jitter = 0.0;
        osc_stop = -1;
        osc_force_delay = 0.5;
        osc_schedule.delete();
    endtask

    // Run one conversion to its end and check it
    task automatic convert(input string name, input int nper, input real period_ns);
        case_name = name;
        NPER = nper;
        set_oscillator(period_ns);
        release_at($realtime + 1000.0 + 17.3);
        wait_for_end();
        check_outputs("end");
        sleep_at($realtime + 100.0);
        repeat (20) @(posedge CLK);
        check_outputs("asleep");
    endtask

    task automatic wait_for_end();
        bit     done;
        bit     fault;
        longint count;
        longint end_edge;

        predict(done, fault, count, end_edge);
        while (end_edge < 0 || edges < end_edge + 8) begin
            repeat ((end_edge < 0 || end_edge + 8 - edges > 256) ? 256 : end_edge + 8 - edges)
                @(posedge CLK);
            predict(done, fault, count, end_edge);
        end
        #1;
    endtask

    // Wait for the first falling edge after blanking
    task automatic wait_first_taken();
        while (falls.size() == 0 || falls[falls.size() - 1] < release_edge + FIRST_TAKEN) begin
            @(negedge OSC);
            #(0.01);
        end
    endtask

    task automatic report(input string name);
        if (failures == 0)
            $display("case %s: clean so far", name);
        else
            $display("case %s: %0d failures so far", name, failures);
    endtask

    // Cases
    real pulse_places[6] = '{20000.0, 51500.0, 54000.0, 57500.0, 63000.0, 64200.0};
    real base;
    real final_fall;
    real stop_time;
    longint release_index;

    initial begin
        $display("conversion control bench");

        // Reset with PD high
        RST_N = 1'b0;
        PD = 1'b1;
        #(10 * CLK_PERIOD);
        RST_N = 1'b1;
        #(10 * CLK_PERIOD);
        case_name = "reset";
        check_zero("after reset");
        report("reset");

        // Periods of several lengths
        convert("period 28.3 cycles", 4, 28.3 * CLK_PERIOD);
        convert("period 10 kOhm", 4, 1970.0);
        convert("period 100.7 cycles", 4, 100.7 * CLK_PERIOD);
        convert("period 100 kOhm", 4, 19700.3);
        convert("period 1000.3 cycles", 4, 1000.3 * CLK_PERIOD);
        case_name = "jittered period";
        set_oscillator(2500.0);
        osc_jitter = 40.0;
        NPER = 8;
        release_at($realtime + 777.7);
        wait_for_end();
        check_outputs("end");
        sleep_at($realtime + 100.0);
        report("periods");

        // NPER clamps
        convert("NPER 0", 0, 2518.75 + 0.37);
        convert("NPER 3", 3, 2518.75 + 0.37);
        convert("NPER 4", 4, 2518.75 + 0.37);
        convert("NPER 5", 5, 2518.75 + 0.37);
        convert("NPER 63", 63, 2518.75 + 0.37);
        convert("NPER 64", 64, 2518.75 + 0.37);
        convert("NPER 65", 65, 2518.75 + 0.37);
        convert("NPER 127", 127, 2518.75 + 0.37);
        report("NPER clamps");

        // NPER changed during a conversion
        case_name = "NPER changed";
        set_oscillator(2000.0);
        NPER = 6;
        release_at($realtime + 500.0);
        #(20000.0);
        NPER = 30;
        wait_for_end();
        check_outputs("end");
        if (COUNT < 6 * 32 - 1 || COUNT > 6 * 32 + 1)
            fail($sformatf("COUNT %0d is not six periods", COUNT));
        sleep_at($realtime + 100.0);
        report("NPER changed");

        // Unsettled start at 10 kOhm
        // The first falling edge comes 1.4 us after release and the first
        // periods are 30% long. None of them may enter COUNT.
        case_name = "unsettled start";
        set_oscillator(1970.0);
        osc_first = 1400.0;
        osc_settle = 0.3;
        osc_tau = 5000.0;
        NPER = 4;
        release_at($realtime + 1000.0);
        wait_for_end();
        check_outputs("end");
        if (COUNT < 126 - 1 || COUNT > 126 + 1)
            fail($sformatf("COUNT %0d is not four settled periods of 31.5 cycles", COUNT));
        sleep_at($realtime + 100.0);
        report("unsettled start");

        // Edges at the end of blanking
        for (int offset = -2; offset <= 2; offset++) begin
            case_name = $sformatf("blanking edge %0d", offset);
            set_oscillator(2500.0);
            NPER = 4;
            base = $realtime + 1000.0;
            release_index = longint'($floor((base - CLK_PHASE) / CLK_PERIOD)) + 1;
            osc_schedule.delete();
            for (int k = 0; k < 8; k++)
                osc_schedule.push_back(edge_time(release_index + FIRST_TAKEN + offset + 40 * k) + 20.0 - base);
            release_at(base);
            if (release_edge != release_index)
                fail($sformatf("release after edge %0d, expected %0d", release_edge, release_index));
            wait_for_end();
            check_outputs("end");
            sleep_at($realtime + 100.0);
        end
        report("blanking edges");

        // Periods at the short limit
        convert("period 200 ns", 4, 200.0);
        convert("period 15.7 cycles", 4, 15.7 * CLK_PERIOD);
        convert("period 16.3 cycles", 4, 16.3 * CLK_PERIOD);
        convert("period 30 ns", 4, 30.0);
        report("short periods");

        // PD at every phase of the last period
        for (int force_delay = 0; force_delay < 3; force_delay++)
            for (int step = 0; step < 48; step++) begin
                case_name = $sformatf("PD in last period, step %0d, delay %0d", step, force_delay);
                set_oscillator(2518.75 + 0.37);
                osc_force_delay = 0.7 * force_delay;
                NPER = 4;
                release_at($realtime + 900.0);
                wait_until(release_time + 804 * CLK_PERIOD);
                wait_first_taken();
                final_fall = last_fall_time + 5.0 * osc_period;
                sleep_at(final_fall - osc_period + (step + 0.5) * osc_period / 40.0);
                #(osc_period);
                repeat (20) @(posedge CLK);
                check_outputs("asleep");
                if (step < 40)
                    expect_fault("PD before the last falling edge did not give DONE with FAULT");
            end
        report("PD in last period");

        // PD close to the last falling edge, in steps finer than CLK
        for (int step = 0; step < 64; step++) begin
            case_name = $sformatf("PD near last edge, step %0d", step);
            set_oscillator(2518.75 + 0.37);
            osc_force_delay = 0.0;
            NPER = 4;
            release_at($realtime + 900.0);
            wait_until(release_time + 804 * CLK_PERIOD);
            wait_first_taken();
            final_fall = last_fall_time + 5.0 * osc_period;
            sleep_at(final_fall - 2.0 * CLK_PERIOD + step * 4.0 * CLK_PERIOD / 64.0 + 0.013);
            #(osc_period);
            repeat (20) @(posedge CLK);
            check_outputs("asleep");
        end
        report("PD near last edge");

        // PD in the discarded period
        for (int half = 0; half < 2; half++) begin
            case_name = $sformatf("PD in discarded period, half %0d", half);
            set_oscillator(2518.75 + 0.37);
            NPER = 4;
            release_at($realtime + 900.0);
            wait_until(release_time + 804 * CLK_PERIOD);
            wait_first_taken();
            sleep_at(last_fall_time + (0.25 + 0.5 * half) * osc_period);
            repeat (40) @(posedge CLK);
            check_outputs("asleep");
            expect_fault("PD in the discarded period did not give DONE with FAULT");
        end
        report("PD in discarded period");

        // PD during blanking
        case_name = "PD during blanking";
        set_oscillator(2518.75 + 0.37);
        release_at($realtime + 900.0);
        sleep_at($realtime + 20000.0);
        repeat (40) @(posedge CLK);
        check_outputs("asleep");
        expect_fault("PD during blanking did not give DONE with FAULT");
        report("PD during blanking");

        // A 30 ns PD pulse restarts the conversion
        // The pulses fall in blanking, before the first edge, in the discarded
        // period, in the count and in each half of the last period.
        for (int place = 0; place < 6; place++) begin
            case_name = $sformatf("30 ns PD pulse, place %0d", place);
            set_oscillator(2518.75 + 0.37);
            NPER = 4;
            release_at($realtime + 900.0);
            base = release_time;
            pulse_pd(base + pulse_places[place] + 15.0 * place, 30.0);
            #(1.0);
            check_zero("after the pulse");
            wait_for_end();
            check_outputs("end");
            if (release_time == base)
                fail("the pulse did not restart the conversion");
            sleep_at($realtime + 100.0);
        end
        report("30 ns PD pulse");

        // A short release never shows the old result
        for (int width = 20; width <= 100; width += 80) begin
            convert($sformatf("before a %0d ns release", width), 4, 2000.0);
            case_name = $sformatf("%0d ns release", width);
            @(posedge CLK);
            #(5.0);
            PD = 1'b0;
            #(width);
            PD = 1'b1;
            #(1.0);
            checks++;
            if (DONE !== 1'b0)
                fail("DONE showed the old result after the release");
            repeat (20) @(posedge CLK);
            check_outputs("asleep");
        end
        report("short release");

        // CLK stopped during sleep
        // PD rises and CLK stops before the PD synchroniser has seen it.
        for (int variant = 0; variant < 3; variant++) begin
            case_name = $sformatf("CLK stop %0d", variant);
            set_oscillator(2100.0 + 300.0 * variant);
            NPER = 4;
            release_at($realtime + 700.0);
            wait_for_end();
            check_outputs("before sleep");
            @(negedge CLK);
            #(5.0);
            PD = 1'b1;
            if (variant == 2)
                @(posedge CLK);
            @(negedge CLK);
            clock_run = 1'b0;
            stop_time = $realtime;
            wait_until(stop_time + 5000.0);
            checks++;
            if (DONE !== 1'b1 || FAULT !== 1'b0)
                fail("the result did not hold while asleep");
            if (variant == 1) begin
                pulse_pd(stop_time + 6000.0, 500.0);
                PD = 1'b1;
                wait_until(stop_time + 8000.0);
            end
            set_oscillator(2600.0 + 100.0 * variant);
            release_at(stop_time + 10000.0);
            #(2.0);
            check_zero("released without CLK");
            wait_until(stop_time + 12000.0);
            check_zero("still without CLK");
            clock_run = 1'b1;
            wait_for_end();
            check_outputs("end");
            sleep_at($realtime + 100.0);
        end
        report("CLK stop");

        // Release right after a reset, with PD low
        case_name = "reset with PD low";
        PD = 1'b0;
        #(1000.0);
        RST_N = 1'b0;
        #(300.0);
        RST_N = 1'b1;
        #(100000.0);
        check_zero("no release after reset");
        sleep_at($realtime + 100.0);
        convert("after reset with PD low", 4, 2300.0);
        report("reset with PD low");

        // Timeouts
        case_name = "timeout before the first edge";
        set_oscillator(2518.75);
        osc_stop = 0;
        NPER = 4;
        release_at($realtime + 900.0);
        wait_for_end();
        check_outputs("end");
        expect_fault("no edge did not give DONE with FAULT");
        sleep_at($realtime + 100.0);
        case_name = "timeout while counting";
        set_oscillator(2518.75);
        osc_stop = 24;
        release_at($realtime + 900.0);
        wait_for_end();
        check_outputs("end");
        expect_fault("stopped OSC did not give DONE with FAULT");
        sleep_at($realtime + 100.0);
        report("timeouts");

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // Stop a run that hangs
    initial begin
        #(2.0e9);
        $fatal(1, "the bench did not finish");
    end

endmodule
