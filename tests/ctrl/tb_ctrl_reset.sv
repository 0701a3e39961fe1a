`timescale 1ps/1ps
// Conversion control reset bench

module tb_ctrl_reset;

    localparam int PERIOD = 5000;
    localparam int RESET_EDGES = 4;
    localparam int RUN_EDGES = 200;

    logic clk0 = 1'b0, clk8 = 1'b0, rst_n = 1'b0;
    logic start_hit = 1'b0, stop_hit = 1'b0;
    logic [15:0] start_q = 16'h00ff, stop_q = 16'h0ff0;
    logic start_arm, stop_arm, valid, overflow, ready;
    logic [9:0] code;

    logic [14:0] observed, unknown = '0;
    string names [15] = '{"start_arm", "stop_arm", "code[9]", "code[8]", "code[7]", "code[6]",
                          "code[5]", "code[4]", "code[3]", "code[2]", "code[1]", "code[0]",
                          "valid", "overflow", "ready"};
    int count;

    tdc_ctrl dut (
        .clk0      (clk0),
        .clk8      (clk8),
        .rst_n     (rst_n),
        .start_hit (start_hit),
        .stop_hit  (stop_hit),
        .start_q   (start_q),
        .stop_q    (stop_q),
        .start_arm (start_arm),
        .stop_arm  (stop_arm),
        .code      (code),
        .valid     (valid),
        .overflow  (overflow),
        .ready     (ready)
    );

    assign observed = {start_arm, stop_arm, code, valid, overflow, ready};

    // Clocks half a period apart
    always #(PERIOD / 2) clk0 = ~clk0;

    initial begin
        #(PERIOD / 2);
        forever #(PERIOD / 2) clk8 = ~clk8;
    end

    // Collect every output bit that is ever unknown
    task automatic look();
        for (int i = 0; i < 15; i++)
            if (observed[i] === 1'bx || observed[i] === 1'bz) unknown[i] = 1'b1;
    endtask

    initial begin
        $display("reset held for %0d clk0 edges", RESET_EDGES);
        repeat (RESET_EDGES) @(posedge clk0);
        #1;
        look();

        #(PERIOD / 4);
        rst_n = 1'b1;
        $display("reset released, watching %0d clk0 edges", RUN_EDGES);
        repeat (RUN_EDGES) begin
            @(posedge clk0);
            #1;
            look();
        end

        count = 0;
        for (int i = 14; i >= 0; i--)
            if (unknown[i]) begin
                $display("unknown %s", names[14 - i]);
                count++;
            end
        $display("ready %0b after %0d edges", ready, RUN_EDGES);
        $display("unknown bits: %0d", count);
        $finish;
    end

endmodule
