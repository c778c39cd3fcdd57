`timescale 1ns / 1ps

// The model alone, reading a '1' on every cycle at trim 0, with the clock of
// the contract deck. Prints the bit that the controller would take at the
// rise that ends the read from rise 2, and where Q falls in that read.
module contract_tb;

    logic       clk = 1'b0;
    logic [7:0] q;
    logic       qr;

    vicra_macro macro (
        .clk   (clk),
        .act_d (1'b1),
        .stb_d (1'b1),
        .act_r (1'b0),
        .hold_r(1'b0),
        .stb_r (1'b0),
        .wle   (1'b0),
        .wlp   (1'b0),
        .trim  (4'd0),
        .erased(8'h00),
        .q     (q),
        .qr    (qr)
    );

    // edges at the middle of the deck's 1 ns ramps
    initial begin
        #1000.5;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    realtime fall_time = -1.0;

    always @(negedge q[0])
        if ($realtime > 2000.5 && fall_time < 0.0)
            fall_time = $realtime;

    initial begin
        #3000.5;
        $display("contract bit %b", q[0]);
        $display("contract fall %.3f", fall_time);
        $finish;
    end

endmodule
