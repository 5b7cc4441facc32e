// Bus crossing by request and acknowledge
`timescale 1ns / 1ps

module bus_sync #(
  parameter int WIDTH = 8
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic             send,
  input  logic [WIDTH-1:0] source_data,
  output logic             busy,

  input  logic             dest_clk,
  input  logic             dest_rst_n,
  output logic             dest_valid,
  output logic [WIDTH-1:0] dest_data
);

  logic [WIDTH-1:0] held;
  logic request, request_seen, request_last;
  logic acknowledge, acknowledge_seen;

  sync_bit request_sync (
    .clk(dest_clk), .rst_n(dest_rst_n), .d(request), .q(request_seen)
  );
  sync_bit acknowledge_sync (
    .clk(source_clk), .rst_n(source_rst_n), .d(acknowledge), .q(acknowledge_seen)
  );

  // Each toggle of the request carries one word, held until the acknowledge matches
  assign busy = request != acknowledge_seen;

  always_ff @(posedge source_clk or negedge source_rst_n)
    if (!source_rst_n) begin
      held <= '0;
      request <= 1'b0;
    end else if (!busy && send) begin
      held <= source_data;
      request <= !request;
    end

  // Take the held word straight from the source in the cycle the request arrives, as it stays
  // still until the acknowledge, which is the synchronised request itself, gets back
  always_ff @(posedge dest_clk or negedge dest_rst_n)
    if (!dest_rst_n)
      request_last <= 1'b0;
    else
      request_last <= request_seen;

  assign dest_valid = request_seen != request_last;
  assign dest_data = held;
  assign acknowledge = request_seen;

endmodule
