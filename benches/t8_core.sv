// Bench core for the macro and recal benches
// Built by Verilator (vlnggen) with no timing: it keeps no time of its own and acts only on the
// edges of the bench's clock source, so an analog step that ngspice rejects and repeats cannot
// put it ahead of the circuit.

module t8_core #(parameter int MODE = 0) (
    input  logic [1:0]  din,
    output logic [11:0] dout
);
    localparam int MACRO = 0;
    localparam int RECAL = 1;
    localparam int NO_OPS = 80;

    // recal bench timeline, in falling edges of the clock source (edge n falls at 20 + 20 n ns):
    // the calibration after reset must end, and the clock stop, before the supply starts to fall
    // at 0.44 us (the clock stopped by edge 16 after the calibration at 1.95 V in every run so
    // far), and the clock restarts at 0.70 us, after the step to 1.4 V that ends at 0.64 us. The
    // recal bench's words hold their data from the deck's initial conditions, so no fill comes
    // before the step.
    localparam int LAST_STOP_EDGE = 20;
    localparam int RESTART_EDGE = 34;

    // standby after the last request: the macro bench averages the supply current over the
    // second half of this window, and the run ends when done rises
    localparam int STANDBY_CYCLES = MODE == MACRO ? 5 : 1;

    logic ready;
    logic clk;
    logic rst_n = 1'b0;
    logic clock_on = 1'b1;
    logic done = 1'b0;

    // request at the D inputs of the bench flip-flops
    logic recal = 1'b0;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic [3:0] address = 4'd0;
    logic [15:0] data = 16'h5555;

    // operation list: kind 1 read, 2 write, 3 write with recal, 4 clock stop, 5 request that is
    // presented in one cycle only
    int kind [NO_OPS];
    logic [3:0] op_address [NO_OPS];
    logic [15:0] op_data [NO_OPS];
    int count = 0;

    // The bench's clock source drives the core, and the core only gates it, so that no event of
    // its own runs ahead of the analog time step. The data pattern is always a checkerboard or
    // its inverse, so one flip-flop serves the even bits and one the odd bits.
    assign ready = din[0];
    assign clk = din[1];
    assign dout = {done, data[1], data[0], address, we, ce, recal, rst_n, clock_on};

    function automatic logic [15:0] fill_value(input int word);
        return (word % 2 == 0) ? 16'hAAAA : 16'h5555;
    endfunction

    task automatic add(input int op_kind, input int word, input logic [15:0] value);
        kind[count] = op_kind;
        op_address[count] = word[3:0];
        op_data[count] = value;
        count++;
    endtask

    // build the sequence
    initial begin
        if (MODE == MACRO) begin
            for (int word = 0; word < 16; word++)
                add(2, word, fill_value(word));
            // read each word, then write its inverse, in pairs 1 0 3 2 ... so that every read
            // returns the inverse of the read before, the calibration's checkerboard included
            for (int pair = 0; pair < 16; pair += 2) begin
                add(1, pair + 1, 16'h0);
                add(2, pair + 1, ~fill_value(pair + 1));
                add(1, pair, 16'h0);
                add(2, pair, ~fill_value(pair));
            end
            for (int word = 0; word < 16; word++)
                add(1, word, 16'h0);
        end else begin
            // The words already hold fill_value, set by the deck's initial conditions.
            add(4, 0, 16'h0);
            add(1, 0, 16'h0);
            add(1, 1, 16'h0);
            add(3, 5, ~fill_value(5));
            // in the first cycle after recal, which must be ignored
            add(5, 6, ~fill_value(6));
            for (int word = 0; word < 16; word++)
                add(1, word, 16'h0);
        end
        $display("t8_core: mode %0d, %0d operations", MODE, count);
    end

    // Requests leave the core at a falling edge into kit flip-flops, which launch them at the
    // next rising edge of CLK, so the macro captures each request one cycle after it left the
    // core, a clock-to-Q after the edge before, as from a core's own registers. The core keeps
    // a request on its flip-flops until the macro takes it: CE is ignored while READY is low.
    localparam int RESET_CYCLES = 3;
    localparam int SPARE_CYCLES = 3;
    localparam int GIVE_UP_CYCLES = 100;
    localparam int GIVE_UP_AFTER_RESTART = RESTART_EDGE + GIVE_UP_CYCLES;
    int cycle = 0;
    int fall = 0;
    int next = 0;
    int launched = -1;
    int loaded = -1;
    int idle = 0;
    int standby = 0;
    logic stop_after_edge = 1'b0;
    logic stopped = 1'b0;
    logic finished = 1'b0;

    // follow what the flip-flops launch at each rising edge of CLK
    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (cycle >= RESET_CYCLES - 1)
            rst_n <= 1'b1;
        if (clock_on)
            launched <= loaded;
        if (finished && standby < STANDBY_CYCLES)
            standby <= standby + 1;
        if (standby == STANDBY_CYCLES && !done) begin
            done <= 1'b1;
            $display("t8_core: standby window ended at cycle %0d", cycle);
        end
    end

    // choose the next request while the source clock is low
    always @(negedge clk) begin
        automatic logic edge_follows = !finished && !stopped;
        automatic logic taken;
        automatic int pick;
        fall <= fall + 1;

        // gate the clock
        if (stopped && fall >= RESTART_EDGE) begin
            stopped <= 1'b0;
            edge_follows = 1'b1;
            $display("t8_core: clock restarted at falling edge %0d", fall);
        end else if (stop_after_edge) begin
            stop_after_edge <= 1'b0;
            stopped <= 1'b1;
            edge_follows = 1'b0;
            $display("t8_core: clock stopped for the supply step at falling edge %0d", fall);
        end
        if (MODE == RECAL && !stopped && !finished && next < count && kind[next] == 4
                && fall >= LAST_STOP_EDGE) begin
            finished <= 1'b1;
            edge_follows = 1'b0;
            $display("t8_core: the calibration had not ended before the supply step");
        end
        clock_on <= edge_follows;

        // load the flip-flops
        // The request on the flip-flops' outputs is taken at the coming edge when READY is
        // high now, because READY only changes after a rising edge.
        taken = edge_follows && launched >= 0 && ready;
        if (edge_follows) begin
            if (launched >= 0 && !taken && kind[launched] != 5) begin
                pick = launched;
            end else begin
                pick = -1;
                if (next < count && kind[next] == 4) begin
                    // the clock stops only once the macro is calibrated and ready
                    if (ready && rst_n) begin
                        stop_after_edge <= 1'b1;
                        pick = next + 1 < count ? next + 1 : -1;
                        next <= next + 2;
                    end
                end else if (next < count) begin
                    pick = next;
                    next <= next + 1;
                end
            end
            loaded <= pick;
            ce <= pick >= 0;
            we <= pick >= 0 && kind[pick] != 1;
            recal <= pick >= 0 && kind[pick] == 3;
            if (pick >= 0) begin
                address <= op_address[pick];
                if (kind[pick] != 1)
                    data <= op_data[pick];
                if (pick != launched && pick % 8 == 0)
                    $display("t8_core: request %0d of %0d loaded at falling edge %0d", pick, count, fall);
            end
        end

        // stop the clock a few cycles after the last request, or once calibration has
        // overrun its limit, so the run ends with a short standby
        if (next >= count && launched < 0 && loaded < 0)
            idle <= idle + 1;
        if (!finished && (idle >= SPARE_CYCLES || (!ready && next <= 1 && cycle >= GIVE_UP_CYCLES)
                || (MODE == RECAL && !ready && cycle > GIVE_UP_AFTER_RESTART))) begin
            finished <= 1'b1;
            $display("t8_core: clock stopped after %0d cycles", cycle);
        end
    end
endmodule
