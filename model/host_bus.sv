// Register port driver

`timescale 1ns/1fs

module host_bus (
  input  logic       clk_host,
  input  logic [7:0] host_rdata,
  output logic       host_sel,
  output logic       host_write,
  output logic [2:0] host_addr,
  output logic [7:0] host_wdata
);
  initial {host_sel, host_write, host_addr, host_wdata} = '0;

  // Write one register, and give the host edge that took it
  task automatic write_register(input logic [2:0] address, input logic [7:0] data,
                                output real written);
    @(negedge clk_host);
    {host_sel, host_write, host_addr, host_wdata} = {1'b1, 1'b1, address, data};
    @(posedge clk_host);
    written = $realtime;
    @(negedge clk_host);
    {host_sel, host_write} = 2'b00;
  endtask

  // Read one register after the given number of host cycles
  task automatic read_register(input logic [2:0] address, input int cycles,
                               output logic [7:0] data);
    @(negedge clk_host);
    {host_sel, host_write, host_addr} = {1'b1, 1'b0, address};
    repeat (cycles) @(negedge clk_host);
    data = host_rdata;
    host_sel = 0;
  endtask
endmodule
