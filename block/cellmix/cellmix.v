// Every row cell of the ifx library is placed twice, with its inputs on input pins and its
// output on an output pin. Each bus is driven by an ifx_einvn_1 and an ifx_ebufn_2 whose
// enables are a select input and its inverse, so one of them drives the bus at any time.
module cellmix (
    input  wire bus0_a,
    input  wire bus0_b,
    input  wire bus0_sel,
    input  wire bus1_a,
    input  wire bus1_b,
    input  wire bus1_sel,
    input  wire fsf1_0_a,
    input  wire fsf1_0_b,
    input  wire fsf1_1_a,
    input  wire fsf1_1_b,
    input  wire fsf2_0_a,
    input  wire fsf2_0_b,
    input  wire fsf2_1_a,
    input  wire fsf2_1_b,
    input  wire mux0_a0,
    input  wire mux0_a1,
    input  wire mux0_s,
    input  wire mux1_a0,
    input  wire mux1_a1,
    input  wire mux1_s,
    output wire bus0,
    output wire bus1,
    output wire fsf1_0_y,
    output wire fsf1_1_y,
    output wire fsf2_0_y,
    output wire fsf2_1_y,
    output wire mux0_x,
    output wire mux1_x
);

  wire bus0_sel_n;
  wire bus1_sel_n;

  // bus0 carries !bus0_a while bus0_sel is low and bus0_b while it is high
  sg13g2_inv_1  u_bus0_sel  (.A(bus0_sel), .Y(bus0_sel_n));
  ifx_einvn_1   u_bus0_einv (.A(bus0_a), .TE_B(bus0_sel),   .Z(bus0));
  ifx_ebufn_2   u_bus0_ebuf (.A(bus0_b), .TE_B(bus0_sel_n), .Z(bus0));

  // bus1 likewise
  sg13g2_inv_1  u_bus1_sel  (.A(bus1_sel), .Y(bus1_sel_n));
  ifx_einvn_1   u_bus1_einv (.A(bus1_a), .TE_B(bus1_sel),   .Z(bus1));
  ifx_ebufn_2   u_bus1_ebuf (.A(bus1_b), .TE_B(bus1_sel_n), .Z(bus1));

  // gates
  ifx_fsf1_1    u_fsf1_0 (.A(fsf1_0_a), .B(fsf1_0_b), .Y(fsf1_0_y));
  ifx_fsf1_1    u_fsf1_1 (.A(fsf1_1_a), .B(fsf1_1_b), .Y(fsf1_1_y));
  ifx_fsf2_1    u_fsf2_0 (.A(fsf2_0_a), .B(fsf2_0_b), .Y(fsf2_0_y));
  ifx_fsf2_1    u_fsf2_1 (.A(fsf2_1_a), .B(fsf2_1_b), .Y(fsf2_1_y));

  // multiplexers
  ifx_gdimux2_1 u_mux0 (.A0(mux0_a0), .A1(mux0_a1), .S(mux0_s), .X(mux0_x));
  ifx_gdimux2_1 u_mux1 (.A0(mux1_a0), .A1(mux1_a1), .S(mux1_s), .X(mux1_x));

endmodule
