// Horam controller reset test
`timescale 1ns/1ps

module reset_tb;

  parameter int ROUNDS = 40;

  localparam realtime PERIOD = 10.0;
  localparam int WIDTH = 41;
  // mem_we, mem_a and mem_d reset at the first falling edge, the rest at once
  localparam logic [WIDTH-1:0] DATA_PATH = {4'b0000, 1'b1, 4'hf, 16'h0000, 16'hffff};

  logic        clk = 1'b0;
  logic        rst_n;
  logic        sleep;
  logic        req;
  logic        we;
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic [15:0] mem_q;
  logic        ready;
  logic [15:0] rdata;
  logic        rvalid;
  logic        mem_pd;
  logic        mem_cs;
  logic        mem_we;
  logic [3:0]  mem_a;
  logic [15:0] mem_d;

  logic [WIDTH-1:0] outputs;
  bit   [WIDTH-1:0] unknown = '0;
  bit   [WIDTH-1:0] watched = '0;
  bit   [WIDTH-1:0] pending;
  bit               armed = 1'b0;
  int               samples = 0;
  integer           rng = 7;

  horam_ctrl dut (
    .clk, .rst_n, .sleep, .req, .we, .addr, .wdata,
    .ready, .rdata, .rvalid,
    .mem_pd, .mem_cs, .mem_we, .mem_a, .mem_d, .mem_q
  );

  assign outputs = {ready, rvalid, mem_pd, mem_cs, mem_we, mem_a, rdata, mem_d};

  function automatic string bit_name(input int index);
    if (index < 16)  return $sformatf("mem_d[%0d]", index);
    if (index < 32)  return $sformatf("rdata[%0d]", index - 16);
    if (index < 36)  return $sformatf("mem_a[%0d]", index - 32);
    case (index)
      36: return "mem_we";
      37: return "mem_cs";
      38: return "mem_pd";
      39: return "rvalid";
      default: return "ready";
    endcase
  endfunction

  function automatic int unsigned draw(input int unsigned range);
    return $unsigned($random(rng)) % range;
  endfunction

  // Record every watched output bit that is not 0 or 1
  task automatic sample();
    samples++;
    for (int i = 0; i < WIDTH; i++) begin
      if (watched[i] && outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("reset: %s is %b at %0t (rst_n %b)", bit_name(i), outputs[i], $realtime, rst_n);
      end
    end
  endtask

  // Mask of the output bits that are 0 or 1
  function automatic logic [WIDTH-1:0] outputs_known();
    logic [WIDTH-1:0] known;
    for (int i = 0; i < WIDTH; i++)
      known[i] = (outputs[i] === 1'b0 || outputs[i] === 1'b1);
    return known;
  endfunction

  always #(PERIOD / 2) clk = ~clk;

  always @(outputs)
    if (armed)
      sample();

  always @(clk) begin
    #0.1;
    if (armed)
      sample();
  end

  // Drive the inputs unknown or at random
  task automatic inputs_unknown();
    {sleep, req, we, addr, wdata, mem_q} = 'x;
  endtask

  task automatic inputs_random();
    sleep = draw(2);
    req = draw(2);
    we = draw(2);
    addr = 4'(draw(16));
    wdata = 16'(draw(65536));
    mem_q = 16'(draw(65536));
  endtask

  task automatic clocks_random(input int count);
    repeat (count) begin
      @(posedge clk);
      #(0.5 + draw(40) / 10.0);
      inputs_random();
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // Assert reset at power-up with every input unknown
    inputs_unknown();
    #0.5 rst_n = 1'b0;

    // Watch mem_pd, mem_cs and the host side from reset on
    #0.001;
    watched = ~DATA_PATH;
    armed = 1'b1;
    sample();

    // Watch the data path from the first falling edge on
    // Reset falls with clk low, so a rising edge comes first.
    @(posedge clk);
    #(PERIOD / 2 - 0.1);
    pending = DATA_PATH & ~outputs_known();
    $display("reset: %0d of the data path's %0d bits unknown 0.1 ns before the first falling edge",
             $countones(pending), $countones(DATA_PATH));
    @(negedge clk);
    #0.1;
    watched = '1;
    sample();
    repeat (4)
      @(posedge clk);
    $display("reset: power-up with unknown inputs, %0d samples", samples);

    // Hold reset with random inputs, then release it
    clocks_random(4);
    #(draw(40) / 10.0);
    rst_n = 1'b1;
    clocks_random(8);
    $display("reset: released after power-up, %0d samples", samples);

    // Assert reset anywhere in the cycle with the inputs going unknown
    for (int round = 0; round < ROUNDS; round++) begin
      #(draw(100) / 10.0);
      rst_n = 1'b0;
      #0.001;
      inputs_unknown();
      repeat (1 + draw(3))
        @(posedge clk);
      clocks_random(1 + draw(3));
      #(draw(100) / 10.0);
      rst_n = 1'b1;
      clocks_random(4 + draw(4));
    end
    $display("reset: %0d resets anywhere in the cycle, %0d samples", ROUNDS, samples);

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
