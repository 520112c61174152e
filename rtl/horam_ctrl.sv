// Horam controller
`timescale 1ns/1ps

module horam_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sleep,
  input  logic        req,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic        ready,
  output logic [15:0] rdata,
  output logic        rvalid,
  output logic        mem_pd,
  output logic        mem_cs,
  output logic        mem_we,
  output logic [3:0]  mem_a,
  output logic [15:0] mem_d,
  input  logic [15:0] mem_q
);

  logic        take;
  logic        access_valid;
  logic        access_we;
  logic [3:0]  access_addr;
  logic [15:0] access_data;
  logic        capture;
  logic        busy;

  // Accept requests whenever no power-down is wanted. In the last
  // power-down cycle this lets the request ride on the edge that lowers
  // mem_pd, so its word line comes one cycle after the header turns on.
  assign ready = rst_n & ~sleep;
  assign take  = req & ready;
  assign busy  = access_valid | capture;

  // Register the request
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      access_valid <= 1'b0;
      access_we    <= 1'b0;
      access_addr  <= 4'd0;
      access_data  <= 16'd0;
    end else begin
      access_valid <= take;
      if (take) begin
        access_we   <= we;
        access_addr <= addr;
        if (we)
          access_data <= wdata;
      end
    end
  end

  // Track the read whose data is captured at the next edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      capture <= 1'b0;
    else
      capture <= access_valid & ~access_we;
  end

  // Capture read data
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata  <= 16'd0;
      rvalid <= 1'b0;
    end else begin
      rvalid <= capture;
      if (capture)
        rdata <= mem_q;
    end
  end

  // Sequence power-down and wake
  // PD rises only once the last access and its capture are done, so Q is
  // never clamped while it is being captured.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      mem_pd <= 1'b1;
    else if (mem_pd)
      mem_pd <= sleep;
    else
      mem_pd <= sleep & ~busy;
  end

  // Drive the macro pins from the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      mem_cs <= 1'b0;
    else
      mem_cs <= access_valid;
  end

  // Reset the data path on a falling edge only, so that no address or
  // data pin moves while clk is high. In power-down the pins go low at the
  // first falling edge, so no high pin drives a thin-oxide gate over the
  // collapsed VDDP. mem_pd is sampled here and never gated into the pins,
  // because it changes at the rising edge.
  always_ff @(negedge clk) begin
    if (!rst_n || mem_pd) begin
      mem_we <= 1'b0;
      mem_a  <= 4'd0;
      mem_d  <= 16'd0;
    end else begin
      mem_we <= access_we;
      mem_a  <= access_addr;
      mem_d  <= access_data;
    end
  end

endmodule
