`timescale 1ns / 1ps

module sequencer_tb #(
    parameter int SYNC_STAGES = 2,
    parameter int BIAS_CYCLES = 3,
    parameter int TIA_CYCLES = 13,
    parameter int LNTA_CYCLES = 14,
    parameter int READY_CYCLES = 10
);

    localparam real PERIOD = 1000.0 / 26.0;
    localparam int OUTPUTS = 5;
    localparam int MAX_CYCLES = 20000;

    // edges after release at which each output rises, in output order
    localparam int RISE_BIAS = SYNC_STAGES;
    localparam int RISE_TIA = RISE_BIAS + BIAS_CYCLES;
    localparam int RISE_LNTA = RISE_TIA + TIA_CYCLES;
    localparam int RISE_LO = RISE_LNTA + LNTA_CYCLES;
    localparam int RISE_READY = RISE_LO + READY_CYCLES;

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic en_bias, en_tia, en_lnta, en_lo, ready;
    logic [OUTPUTS-1:0] outputs;

    int rise_edge[OUTPUTS];
    int slot[OUTPUTS];
    string names[OUTPUTS];
    real aheads[5];

    int cycle = 0;
    realtime last_edge = -1.0;
    int edges = 0;
    int rise_cycle[OUTPUTS];
    int first_edge = 0;
    bit armed = 1'b0;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;

    sequencer dut (
        .clk(clk),
        .pd(pd),
        .en_bias(en_bias),
        .en_tia(en_tia),
        .en_lnta(en_lnta),
        .en_lo(en_lo),
        .ready(ready)
    );

    assign outputs = {ready, en_lo, en_lnta, en_tia, en_bias};

    initial begin
        $timeformat(-9, 3, " ns", 0);
        rise_edge = '{RISE_BIAS, RISE_TIA, RISE_LNTA, RISE_LO, RISE_READY};
        slot = '{SYNC_STAGES, BIAS_CYCLES, TIA_CYCLES, LNTA_CYCLES, READY_CYCLES};
        names = '{"en_bias", "en_tia", "en_lnta", "en_lo", "ready"};
        aheads = '{5.0, 1.0, 0.1, -0.1, -1.0};
        foreach (rise_cycle[i]) rise_cycle[i] = -1;
    end

    // clock, counted before each rising edge so that every process woken by
    // the edge already sees it
    initial begin
        #(PERIOD / 2);
        forever begin
            cycle = cycle + 1;
            last_edge = $realtime;
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    always @(posedge clk)
        if (cycle > MAX_CYCLES)
            $fatal(1, "sequencer_tb: no end after %0d cycles", MAX_CYCLES);

    // reference model, from the count of edges since release
    always @(posedge clk or posedge pd)
        if (pd)
            edges <= 0;
        else
            edges <= edges + 1;

    function automatic logic [OUTPUTS-1:0] expected(int count);
        logic [OUTPUTS-1:0] levels;
        foreach (rise_edge[i]) levels[i] = count >= rise_edge[i];
        return levels;
    endfunction

    task automatic check(bit pass, string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %t: %s", $realtime, what);
        end
    endtask

    task automatic sample_unknown(string where);
        if (armed && $isunknown(outputs)) begin
            unknown_outputs++;
            $display("UNKNOWN %t: outputs %b %s", $realtime, outputs, where);
        end
    endtask

    // every output against the model, mid-cycle
    always @(negedge clk) begin
        sample_unknown("mid-cycle");
        if (armed)
            check(outputs === expected(edges),
                  $sformatf("outputs %b, model %b after %0d edges", outputs, expected(edges), edges));
    end

    // outputs settle 1 ps after each edge of clk or pd, so sample them there
    always @(posedge clk or posedge pd or negedge pd) begin
        #0.001;
        sample_unknown("after an edge");
    end

    // a rise only on a clock edge and in order, a fall only with pd
    generate
        for (genvar i = 0; i < OUTPUTS; i++) begin : watch
            always @(outputs[i])
                if (armed && !$isunknown(outputs[i])) begin
                    if (outputs[i]) begin
                        rise_cycle[i] = cycle;
                        check($realtime == last_edge && pd === 1'b0,
                              $sformatf("%s rose away from a clock edge", names[i]));
                        for (int j = 0; j < OUTPUTS; j++)
                            check(outputs[j] === (j <= i ? 1'b1 : 1'b0),
                                  $sformatf("%s rose with outputs %b", names[i], outputs));
                    end else begin
                        check(pd === 1'b1, $sformatf("%s fell with pd low", names[i]));
                    end
                end
        end
    endgenerate

    always @(posedge pd)
        foreach (rise_cycle[i]) rise_cycle[i] = -1;

    task automatic assert_pd();
        pd = 1'b1;
        armed = 1'b1;
        #0.001;
        check(outputs === '0, $sformatf("outputs %b 1 ps after pd rose", outputs));
    endtask

    // release pd the given time ahead of the next rising edge (after it if negative)
    task automatic release_pd(real ahead);
        @(negedge clk);
        #(PERIOD / 2 - ahead);
        pd = 1'b0;
        first_edge = cycle + 1;
    endtask

    task automatic wait_edges(int count);
        repeat (count) @(posedge clk);
    endtask

    // from release to ready, then every slot in cycles counted here
    task automatic run_sequence(string name);
        int waited = 0;
        while (ready !== 1'b1 && waited < RISE_READY + 20) begin
            @(posedge clk);
            waited++;
        end
        wait_edges(4);
        @(negedge clk);
        for (int i = 0; i < OUTPUTS; i++) begin
            int length;
            check(rise_cycle[i] >= 0, $sformatf("%s: %s never rose", name, names[i]));
            length = i == 0 ? rise_cycle[0] - first_edge + 1 : rise_cycle[i] - rise_cycle[i - 1];
            check(length == slot[i],
                  $sformatf("%s: %s after %0d cycles, expected %0d", name, names[i], length, slot[i]));
        end
    endtask

    initial begin
        string name;
        int boundary[OUTPUTS + 1];
        boundary[0] = 0;
        foreach (rise_edge[i]) boundary[i + 1] = rise_edge[i];

        // reset: pd with the clock stopped, then held over running edges
        #(PERIOD / 4);
        assert_pd();
        #(PERIOD / 8);
        check(outputs === '0, "outputs during pd with no clock edge yet");
        wait_edges(6);
        @(negedge clk);
        check(outputs === '0, "outputs during pd with the clock running");

        // whole sequence from a release with ample setup
        release_pd(PERIOD / 4);
        run_sequence("first release");

        // ready held for far longer than the sequence, past any wrap of a count
        wait_edges(8 * RISE_READY + 100);
        @(negedge clk);
        check(outputs === '1, $sformatf("outputs %b long after ready", outputs));

        // pd in the first and last cycle of every slot, and after ready
        for (int k = 0; k <= OUTPUTS; k++) begin
            for (int late = 0; late < 2; late++) begin
                int wait_count;
                if (k == OUTPUTS)
                    wait_count = boundary[k] + 3 * late;
                else
                    wait_count = late ? boundary[k + 1] - 1 : boundary[k];
                name = $sformatf("pd after %0d edges", wait_count);
                assert_pd();
                wait_edges(2);
                release_pd(PERIOD / 2 - 1.0);
                wait_edges(wait_count);
                #(PERIOD / 4);
                check(outputs === expected(wait_count), $sformatf("%s: outputs %b before pd", name, outputs));
                assert_pd();
                wait_edges(3);
                release_pd(PERIOD / 3);
                run_sequence(name);
            end
        end

        // pd one cycle long, over one edge, in the lnta slot
        wait_edges(1);
        assert_pd();
        wait_edges(1);
        release_pd(PERIOD / 2 - 1.0);
        wait_edges(RISE_LNTA + 2);
        #(PERIOD / 4);
        pd = 1'b1;
        #0.001;
        check(outputs === '0, "outputs 1 ps into a one-cycle pd pulse");
        #(PERIOD - 0.001);
        pd = 1'b0;
        first_edge = cycle + 1;
        run_sequence("one-cycle pd pulse");

        // pd pulse of 2 ns between edges, in the tia slot
        assert_pd();
        wait_edges(1);
        release_pd(PERIOD / 2 - 1.0);
        wait_edges(RISE_TIA + 1);
        #(PERIOD / 4);
        pd = 1'b1;
        #0.001;
        check(outputs === '0, "outputs 1 ps into a 2 ns pd pulse");
        #1.999;
        pd = 1'b0;
        first_edge = cycle + 1;
        run_sequence("2 ns pd pulse");

        // release near a clock edge, ahead of it and just after it
        foreach (aheads[i]) begin
            assert_pd();
            wait_edges(2);
            release_pd(aheads[i]);
            run_sequence($sformatf("release %.1f ns ahead of an edge", aheads[i]));
        end

        // pd held long with the clock running, then a last full sequence
        assert_pd();
        wait_edges(50);
        @(negedge clk);
        check(outputs === '0, "outputs after 50 cycles of pd");
        release_pd(PERIOD / 4);
        run_sequence("last release");

        $display("sequencer_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
