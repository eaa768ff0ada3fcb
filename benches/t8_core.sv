// Bench core for the macro and recal benches
// Built by Verilator (vlnggen) with no timing: it keeps no time of its own and acts only on the
// edges of the bench's clock source, so an analog step that ngspice rejects and repeats cannot
// put it ahead of the circuit.

module t8_core #(parameter int MODE = 0) (
    input  logic [1:0]  din,
    output logic [24:0] dout
);
    localparam int MACRO = 0;
    localparam int RECAL = 1;
    localparam int NO_OPS = 80;

    // recal bench timeline, in falling edges of the clock source (edge n falls at 20 + 20 n ns):
    // the gate closes at 1820 ns and opens again at 3020 ns, around the supply step of
    // 1.9 to 2.9 us
    localparam int STOP_EDGE = 90;
    localparam int RESTART_EDGE = 150;

    logic ready;
    logic clk;
    logic rst_n = 1'b0;
    logic recal = 1'b0;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic [3:0] address = 4'd0;
    logic [15:0] data = 16'h5555;
    logic clock_on = 1'b1;

    // operation list: kind 0 idle, 1 read, 2 write, 3 write with recal, 4 clock stop
    int kind [NO_OPS];
    logic [3:0] op_address [NO_OPS];
    logic [15:0] op_data [NO_OPS];
    int count = 0;
    int next = 0;
    logic after_recal = 1'b0;

    // The bench's clock source drives the core, and the core only gates it, so that no event of
    // its own runs ahead of the analog time step.
    assign ready = din[0];
    assign clk = din[1];
    assign dout = {data, address, we, ce, recal, rst_n, clock_on};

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
        for (int word = 0; word < 16; word++)
            add(2, word, fill_value(word));
        if (MODE == MACRO) begin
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
            add(4, 0, 16'h0);
            add(1, 0, 16'h0);
            add(1, 1, 16'h0);
            add(3, 5, ~fill_value(5));
            // held in the first cycle after recal, which must be ignored
            add(2, 6, ~fill_value(6));
            for (int word = 0; word < 16; word++)
                add(1, word, 16'h0);
        end
        $display("t8_core: mode %0d, %0d operations", MODE, count);
    end

    // Stop the clock a few cycles after the last request, or once calibration has overrun its
    // limit, so the run idles cheaply to its fixed end. The recal bench also stops it while the
    // supply moves.
    localparam int RESET_CYCLES = 3;
    localparam int SPARE_CYCLES = 3;
    localparam int GIVE_UP_CYCLES = 100;
    localparam int GIVE_UP_AFTER_RESTART = RESTART_EDGE + GIVE_UP_CYCLES;
    int cycle = 0;
    int fall = 0;
    int idle = 0;
    logic finished = 1'b0;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (cycle >= RESET_CYCLES - 1)
            rst_n <= 1'b1;
        if (next >= count)
            idle <= idle + 1;
        if (!finished && (idle >= SPARE_CYCLES || (!ready && next == 0 && cycle >= GIVE_UP_CYCLES)
                || (MODE == RECAL && !ready && cycle > GIVE_UP_AFTER_RESTART))) begin
            finished <= 1'b1;
            $display("t8_core: clock stopped after %0d cycles", cycle);
        end
    end

    // change the gate only while the source clock is low
    always @(negedge clk) begin
        fall <= fall + 1;
        clock_on <= !finished && !(MODE == RECAL && fall >= STOP_EDGE && fall < RESTART_EDGE);
    end

    // present requests at the falling edge
    // The core launches on the falling edge, so a request that follows READY is captured at the
    // very next rising edge.
    always @(negedge clk) begin
        ce <= 1'b0;
        we <= 1'b0;
        recal <= 1'b0;
        after_recal <= 1'b0;
        if (next < count && kind[next] == 4) begin
            if (fall >= RESTART_EDGE)
                next <= next + 1;
        end else if (next < count && (ready || after_recal)) begin
            after_recal <= (kind[next] == 3);
            address <= op_address[next];
            ce <= 1'b1;
            we <= (kind[next] != 1);
            recal <= (kind[next] == 3);
            if (kind[next] != 1)
                data <= op_data[next];
            if (next % 8 == 0)
                $display("t8_core: request %0d of %0d at falling edge %0d", next, count, fall);
            next <= next + 1;
        end
    end
endmodule
