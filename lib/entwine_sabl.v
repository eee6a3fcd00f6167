// entwine_sabl: behavioural models with specify blocks (precharge on CLK low, evaluation on CLK high)
// Written by entwine.views.verilog from the catalogue; do not edit.
`timescale 1ns / 1ps
`default_nettype none
// one file holds the whole library, so no module name matches the file name
/* verilator lint_off DECLFILENAME */

module entwine_sabl__buf_1 (
      A
    , A_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A
    localparam N = 1;
    wire [N-1:0] t = {A};   // true rails
    wire [N-1:0] c = {A_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = A;
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.216, 0.253);
        (CLK => Q_b) = (0.217, 0.255);
        (A => Q) = (0.156, 0.253);
        (A => Q_b) = (0.157, 0.255);
        (A_b => Q) = (0.156, 0.253);
        (A_b => Q_b) = (0.157, 0.255);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__buf_2 (
      A
    , A_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A
    localparam N = 1;
    wire [N-1:0] t = {A};   // true rails
    wire [N-1:0] c = {A_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = A;
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.228, 0.281);
        (CLK => Q_b) = (0.194, 0.243);
        (A => Q) = (0.168, 0.281);
        (A => Q_b) = (0.134, 0.243);
        (A_b => Q) = (0.168, 0.281);
        (A_b => Q_b) = (0.134, 0.243);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__buf_4 (
      A
    , A_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A
    localparam N = 1;
    wire [N-1:0] t = {A};   // true rails
    wire [N-1:0] c = {A_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = A;
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.209, 0.290);
        (CLK => Q_b) = (0.267, 0.341);
        (A => Q) = (0.149, 0.290);
        (A => Q_b) = (0.206, 0.341);
        (A_b => Q) = (0.149, 0.290);
        (A_b => Q_b) = (0.206, 0.341);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__and2_1 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A & B
    localparam N = 2;
    wire [N-1:0] t = {A, B};   // true rails
    wire [N-1:0] c = {A_b, B_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (A & B);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.298, 0.171);
        (CLK => Q_b) = (0.292, 0.174);
        (A => Q) = (0.238, 0.171);
        (A => Q_b) = (0.232, 0.174);
        (A_b => Q) = (0.238, 0.171);
        (A_b => Q_b) = (0.232, 0.174);
        (B => Q) = (0.238, 0.171);
        (B => Q_b) = (0.232, 0.174);
        (B_b => Q) = (0.238, 0.171);
        (B_b => Q_b) = (0.232, 0.174);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__and2_2 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A & B
    localparam N = 2;
    wire [N-1:0] t = {A, B};   // true rails
    wire [N-1:0] c = {A_b, B_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (A & B);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.289, 0.169);
        (CLK => Q_b) = (0.281, 0.171);
        (A => Q) = (0.230, 0.169);
        (A => Q_b) = (0.221, 0.171);
        (A_b => Q) = (0.230, 0.169);
        (A_b => Q_b) = (0.221, 0.171);
        (B => Q) = (0.230, 0.169);
        (B => Q_b) = (0.221, 0.171);
        (B_b => Q) = (0.230, 0.169);
        (B_b => Q_b) = (0.221, 0.171);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__and2_4 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A & B
    localparam N = 2;
    wire [N-1:0] t = {A, B};   // true rails
    wire [N-1:0] c = {A_b, B_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (A & B);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.284, 0.326);
        (CLK => Q_b) = (0.279, 0.335);
        (A => Q) = (0.224, 0.326);
        (A => Q_b) = (0.219, 0.335);
        (A_b => Q) = (0.224, 0.326);
        (A_b => Q_b) = (0.219, 0.335);
        (B => Q) = (0.224, 0.326);
        (B => Q_b) = (0.219, 0.335);
        (B_b => Q) = (0.224, 0.326);
        (B_b => Q_b) = (0.219, 0.335);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__and3_1 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A & B & C
    localparam N = 3;
    wire [N-1:0] t = {A, B, C};   // true rails
    wire [N-1:0] c = {A_b, B_b, C_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A & B) & C);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.296, 0.271);
        (CLK => Q_b) = (0.287, 0.285);
        (A => Q) = (0.236, 0.271);
        (A => Q_b) = (0.227, 0.285);
        (A_b => Q) = (0.236, 0.271);
        (A_b => Q_b) = (0.227, 0.285);
        (B => Q) = (0.236, 0.271);
        (B => Q_b) = (0.227, 0.285);
        (B_b => Q) = (0.236, 0.271);
        (B_b => Q_b) = (0.227, 0.285);
        (C => Q) = (0.236, 0.271);
        (C => Q_b) = (0.227, 0.285);
        (C_b => Q) = (0.236, 0.271);
        (C_b => Q_b) = (0.227, 0.285);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__and3_2 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A & B & C
    localparam N = 3;
    wire [N-1:0] t = {A, B, C};   // true rails
    wire [N-1:0] c = {A_b, B_b, C_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A & B) & C);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.305, 0.292);
        (CLK => Q_b) = (0.282, 0.301);
        (A => Q) = (0.245, 0.292);
        (A => Q_b) = (0.222, 0.301);
        (A_b => Q) = (0.245, 0.292);
        (A_b => Q_b) = (0.222, 0.301);
        (B => Q) = (0.245, 0.292);
        (B => Q_b) = (0.222, 0.301);
        (B_b => Q) = (0.245, 0.292);
        (B_b => Q_b) = (0.222, 0.301);
        (C => Q) = (0.245, 0.292);
        (C => Q_b) = (0.222, 0.301);
        (C_b => Q) = (0.245, 0.292);
        (C_b => Q_b) = (0.222, 0.301);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__and3_4 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A & B & C
    localparam N = 3;
    wire [N-1:0] t = {A, B, C};   // true rails
    wire [N-1:0] c = {A_b, B_b, C_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A & B) & C);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.336, 0.234);
        (CLK => Q_b) = (0.331, 0.247);
        (A => Q) = (0.276, 0.234);
        (A => Q_b) = (0.271, 0.247);
        (A_b => Q) = (0.276, 0.234);
        (A_b => Q_b) = (0.271, 0.247);
        (B => Q) = (0.276, 0.234);
        (B => Q_b) = (0.271, 0.247);
        (B_b => Q) = (0.276, 0.234);
        (B_b => Q_b) = (0.271, 0.247);
        (C => Q) = (0.276, 0.234);
        (C => Q_b) = (0.271, 0.247);
        (C_b => Q) = (0.276, 0.234);
        (C_b => Q_b) = (0.271, 0.247);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__or2_1 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A | B
    localparam N = 2;
    wire [N-1:0] t = {A, B};   // true rails
    wire [N-1:0] c = {A_b, B_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (A | B);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.301, 0.174);
        (CLK => Q_b) = (0.288, 0.171);
        (A => Q) = (0.241, 0.174);
        (A => Q_b) = (0.228, 0.171);
        (A_b => Q) = (0.241, 0.174);
        (A_b => Q_b) = (0.228, 0.171);
        (B => Q) = (0.241, 0.174);
        (B => Q_b) = (0.228, 0.171);
        (B_b => Q) = (0.241, 0.174);
        (B_b => Q_b) = (0.228, 0.171);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__or2_2 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A | B
    localparam N = 2;
    wire [N-1:0] t = {A, B};   // true rails
    wire [N-1:0] c = {A_b, B_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (A | B);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.293, 0.172);
        (CLK => Q_b) = (0.277, 0.167);
        (A => Q) = (0.234, 0.172);
        (A => Q_b) = (0.217, 0.167);
        (A_b => Q) = (0.234, 0.172);
        (A_b => Q_b) = (0.217, 0.167);
        (B => Q) = (0.234, 0.172);
        (B => Q_b) = (0.217, 0.167);
        (B_b => Q) = (0.234, 0.172);
        (B_b => Q_b) = (0.217, 0.167);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__or2_4 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A | B
    localparam N = 2;
    wire [N-1:0] t = {A, B};   // true rails
    wire [N-1:0] c = {A_b, B_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (A | B);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.285, 0.334);
        (CLK => Q_b) = (0.295, 0.329);
        (A => Q) = (0.225, 0.334);
        (A => Q_b) = (0.235, 0.329);
        (A_b => Q) = (0.225, 0.334);
        (A_b => Q_b) = (0.235, 0.329);
        (B => Q) = (0.225, 0.334);
        (B => Q_b) = (0.235, 0.329);
        (B_b => Q) = (0.225, 0.334);
        (B_b => Q_b) = (0.235, 0.329);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__or3_1 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A | B | C
    localparam N = 3;
    wire [N-1:0] t = {A, B, C};   // true rails
    wire [N-1:0] c = {A_b, B_b, C_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A | B) | C);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.293, 0.281);
        (CLK => Q_b) = (0.304, 0.270);
        (A => Q) = (0.233, 0.281);
        (A => Q_b) = (0.244, 0.270);
        (A_b => Q) = (0.233, 0.281);
        (A_b => Q_b) = (0.244, 0.270);
        (B => Q) = (0.233, 0.281);
        (B => Q_b) = (0.244, 0.270);
        (B_b => Q) = (0.233, 0.281);
        (B_b => Q_b) = (0.244, 0.270);
        (C => Q) = (0.233, 0.281);
        (C => Q_b) = (0.244, 0.270);
        (C_b => Q) = (0.233, 0.281);
        (C_b => Q_b) = (0.244, 0.270);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__or3_2 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A | B | C
    localparam N = 3;
    wire [N-1:0] t = {A, B, C};   // true rails
    wire [N-1:0] c = {A_b, B_b, C_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A | B) | C);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.333, 0.181);
        (CLK => Q_b) = (0.306, 0.172);
        (A => Q) = (0.273, 0.181);
        (A => Q_b) = (0.246, 0.172);
        (A_b => Q) = (0.273, 0.181);
        (A_b => Q_b) = (0.246, 0.172);
        (B => Q) = (0.273, 0.181);
        (B => Q_b) = (0.246, 0.172);
        (B_b => Q) = (0.273, 0.181);
        (B_b => Q_b) = (0.246, 0.172);
        (C => Q) = (0.273, 0.181);
        (C => Q_b) = (0.246, 0.172);
        (C_b => Q) = (0.273, 0.181);
        (C_b => Q_b) = (0.246, 0.172);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__or3_4 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A | B | C
    localparam N = 3;
    wire [N-1:0] t = {A, B, C};   // true rails
    wire [N-1:0] c = {A_b, B_b, C_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A | B) | C);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.337, 0.352);
        (CLK => Q_b) = (0.352, 0.339);
        (A => Q) = (0.277, 0.352);
        (A => Q_b) = (0.292, 0.339);
        (A_b => Q) = (0.277, 0.352);
        (A_b => Q_b) = (0.292, 0.339);
        (B => Q) = (0.277, 0.352);
        (B => Q_b) = (0.292, 0.339);
        (B_b => Q) = (0.277, 0.352);
        (B_b => Q_b) = (0.292, 0.339);
        (C => Q) = (0.277, 0.352);
        (C => Q_b) = (0.292, 0.339);
        (C_b => Q) = (0.277, 0.352);
        (C_b => Q_b) = (0.292, 0.339);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__xor2_1 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A ^ B
    localparam N = 2;
    wire [N-1:0] t = {A, B};   // true rails
    wire [N-1:0] c = {A_b, B_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (A ^ B);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.342, 0.200);
        (CLK => Q_b) = (0.307, 0.196);
        (A => Q) = (0.282, 0.200);
        (A => Q_b) = (0.247, 0.196);
        (A_b => Q) = (0.282, 0.200);
        (A_b => Q_b) = (0.247, 0.196);
        (B => Q) = (0.282, 0.200);
        (B => Q_b) = (0.247, 0.196);
        (B_b => Q) = (0.282, 0.200);
        (B_b => Q_b) = (0.247, 0.196);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__xor2_2 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A ^ B
    localparam N = 2;
    wire [N-1:0] t = {A, B};   // true rails
    wire [N-1:0] c = {A_b, B_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (A ^ B);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.281, 0.317);
        (CLK => Q_b) = (0.280, 0.311);
        (A => Q) = (0.221, 0.317);
        (A => Q_b) = (0.220, 0.311);
        (A_b => Q) = (0.221, 0.317);
        (A_b => Q_b) = (0.220, 0.311);
        (B => Q) = (0.221, 0.317);
        (B => Q_b) = (0.220, 0.311);
        (B_b => Q) = (0.221, 0.317);
        (B_b => Q_b) = (0.220, 0.311);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__xor2_4 (
      A
    , A_b
    , B
    , B_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A ^ B
    localparam N = 2;
    wire [N-1:0] t = {A, B};   // true rails
    wire [N-1:0] c = {A_b, B_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (A ^ B);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.295, 0.346);
        (CLK => Q_b) = (0.310, 0.354);
        (A => Q) = (0.235, 0.346);
        (A => Q_b) = (0.250, 0.354);
        (A_b => Q) = (0.235, 0.346);
        (A_b => Q_b) = (0.250, 0.354);
        (B => Q) = (0.235, 0.346);
        (B => Q_b) = (0.250, 0.354);
        (B_b => Q) = (0.235, 0.346);
        (B_b => Q_b) = (0.250, 0.354);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__xor3_1 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A ^ B ^ C
    localparam N = 3;
    wire [N-1:0] t = {A, B, C};   // true rails
    wire [N-1:0] c = {A_b, B_b, C_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A ^ B) ^ C);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.334, 0.282);
        (CLK => Q_b) = (0.316, 0.284);
        (A => Q) = (0.274, 0.282);
        (A => Q_b) = (0.256, 0.284);
        (A_b => Q) = (0.274, 0.282);
        (A_b => Q_b) = (0.256, 0.284);
        (B => Q) = (0.274, 0.282);
        (B => Q_b) = (0.256, 0.284);
        (B_b => Q) = (0.274, 0.282);
        (B_b => Q_b) = (0.256, 0.284);
        (C => Q) = (0.274, 0.282);
        (C => Q_b) = (0.256, 0.284);
        (C_b => Q) = (0.274, 0.282);
        (C_b => Q_b) = (0.256, 0.284);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__xor3_2 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A ^ B ^ C
    localparam N = 3;
    wire [N-1:0] t = {A, B, C};   // true rails
    wire [N-1:0] c = {A_b, B_b, C_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A ^ B) ^ C);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.336, 0.218);
        (CLK => Q_b) = (0.313, 0.216);
        (A => Q) = (0.276, 0.218);
        (A => Q_b) = (0.253, 0.216);
        (A_b => Q) = (0.276, 0.218);
        (A_b => Q_b) = (0.253, 0.216);
        (B => Q) = (0.276, 0.218);
        (B => Q_b) = (0.253, 0.216);
        (B_b => Q) = (0.276, 0.218);
        (B_b => Q_b) = (0.253, 0.216);
        (C => Q) = (0.276, 0.218);
        (C => Q_b) = (0.253, 0.216);
        (C_b => Q) = (0.276, 0.218);
        (C_b => Q_b) = (0.253, 0.216);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__xor3_4 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A ^ B ^ C
    localparam N = 3;
    wire [N-1:0] t = {A, B, C};   // true rails
    wire [N-1:0] c = {A_b, B_b, C_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A ^ B) ^ C);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.330, 0.346);
        (CLK => Q_b) = (0.365, 0.375);
        (A => Q) = (0.270, 0.346);
        (A => Q_b) = (0.305, 0.375);
        (A_b => Q) = (0.270, 0.346);
        (A_b => Q_b) = (0.305, 0.375);
        (B => Q) = (0.270, 0.346);
        (B => Q_b) = (0.305, 0.375);
        (B_b => Q) = (0.270, 0.346);
        (B_b => Q_b) = (0.305, 0.375);
        (C => Q) = (0.270, 0.346);
        (C => Q_b) = (0.305, 0.375);
        (C_b => Q) = (0.270, 0.346);
        (C_b => Q_b) = (0.305, 0.375);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__mux2_1 (
      A0
    , A0_b
    , A1
    , A1_b
    , S
    , S_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A0;
    input  A0_b;
    input  A1;
    input  A1_b;
    input  S;
    input  S_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = S ? A1 : A0
    localparam N = 3;
    wire [N-1:0] t = {A0, A1, S};   // true rails
    wire [N-1:0] c = {A0_b, A1_b, S_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (S ? A1 : A0);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.340, 0.178);
        (CLK => Q_b) = (0.330, 0.177);
        (A0 => Q) = (0.280, 0.178);
        (A0 => Q_b) = (0.270, 0.177);
        (A0_b => Q) = (0.280, 0.178);
        (A0_b => Q_b) = (0.270, 0.177);
        (A1 => Q) = (0.280, 0.178);
        (A1 => Q_b) = (0.270, 0.177);
        (A1_b => Q) = (0.280, 0.178);
        (A1_b => Q_b) = (0.270, 0.177);
        (S => Q) = (0.280, 0.178);
        (S => Q_b) = (0.270, 0.177);
        (S_b => Q) = (0.280, 0.178);
        (S_b => Q_b) = (0.270, 0.177);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__mux2_2 (
      A0
    , A0_b
    , A1
    , A1_b
    , S
    , S_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A0;
    input  A0_b;
    input  A1;
    input  A1_b;
    input  S;
    input  S_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = S ? A1 : A0
    localparam N = 3;
    wire [N-1:0] t = {A0, A1, S};   // true rails
    wire [N-1:0] c = {A0_b, A1_b, S_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (S ? A1 : A0);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.330, 0.175);
        (CLK => Q_b) = (0.316, 0.174);
        (A0 => Q) = (0.270, 0.175);
        (A0 => Q_b) = (0.256, 0.174);
        (A0_b => Q) = (0.270, 0.175);
        (A0_b => Q_b) = (0.256, 0.174);
        (A1 => Q) = (0.270, 0.175);
        (A1 => Q_b) = (0.256, 0.174);
        (A1_b => Q) = (0.270, 0.175);
        (A1_b => Q_b) = (0.256, 0.174);
        (S => Q) = (0.270, 0.175);
        (S => Q_b) = (0.256, 0.174);
        (S_b => Q) = (0.270, 0.175);
        (S_b => Q_b) = (0.256, 0.174);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__mux2_4 (
      A0
    , A0_b
    , A1
    , A1_b
    , S
    , S_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A0;
    input  A0_b;
    input  A1;
    input  A1_b;
    input  S;
    input  S_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = S ? A1 : A0
    localparam N = 3;
    wire [N-1:0] t = {A0, A1, S};   // true rails
    wire [N-1:0] c = {A0_b, A1_b, S_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (S ? A1 : A0);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.343, 0.360);
        (CLK => Q_b) = (0.323, 0.338);
        (A0 => Q) = (0.283, 0.360);
        (A0 => Q_b) = (0.263, 0.338);
        (A0_b => Q) = (0.283, 0.360);
        (A0_b => Q_b) = (0.263, 0.338);
        (A1 => Q) = (0.283, 0.360);
        (A1 => Q_b) = (0.263, 0.338);
        (A1_b => Q) = (0.283, 0.360);
        (A1_b => Q_b) = (0.263, 0.338);
        (S => Q) = (0.283, 0.360);
        (S => Q_b) = (0.263, 0.338);
        (S_b => Q) = (0.283, 0.360);
        (S_b => Q_b) = (0.263, 0.338);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__ao21_1 (
      A1
    , A1_b
    , A2
    , A2_b
    , B1
    , B1_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A1;
    input  A1_b;
    input  A2;
    input  A2_b;
    input  B1;
    input  B1_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = (A1 & A2) | B1
    localparam N = 3;
    wire [N-1:0] t = {A1, A2, B1};   // true rails
    wire [N-1:0] c = {A1_b, A2_b, B1_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A1 & A2) | B1);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.286, 0.268);
        (CLK => Q_b) = (0.281, 0.267);
        (A1 => Q) = (0.226, 0.268);
        (A1 => Q_b) = (0.221, 0.267);
        (A1_b => Q) = (0.226, 0.268);
        (A1_b => Q_b) = (0.221, 0.267);
        (A2 => Q) = (0.226, 0.268);
        (A2 => Q_b) = (0.221, 0.267);
        (A2_b => Q) = (0.226, 0.268);
        (A2_b => Q_b) = (0.221, 0.267);
        (B1 => Q) = (0.226, 0.268);
        (B1 => Q_b) = (0.221, 0.267);
        (B1_b => Q) = (0.226, 0.268);
        (B1_b => Q_b) = (0.221, 0.267);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__ao21_2 (
      A1
    , A1_b
    , A2
    , A2_b
    , B1
    , B1_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A1;
    input  A1_b;
    input  A2;
    input  A2_b;
    input  B1;
    input  B1_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = (A1 & A2) | B1
    localparam N = 3;
    wire [N-1:0] t = {A1, A2, B1};   // true rails
    wire [N-1:0] c = {A1_b, A2_b, B1_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A1 & A2) | B1);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.300, 0.172);
        (CLK => Q_b) = (0.316, 0.173);
        (A1 => Q) = (0.240, 0.172);
        (A1 => Q_b) = (0.256, 0.173);
        (A1_b => Q) = (0.240, 0.172);
        (A1_b => Q_b) = (0.256, 0.173);
        (A2 => Q) = (0.240, 0.172);
        (A2 => Q_b) = (0.256, 0.173);
        (A2_b => Q) = (0.240, 0.172);
        (A2_b => Q_b) = (0.256, 0.173);
        (B1 => Q) = (0.240, 0.172);
        (B1 => Q_b) = (0.256, 0.173);
        (B1_b => Q) = (0.240, 0.172);
        (B1_b => Q_b) = (0.256, 0.173);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__ao21_4 (
      A1
    , A1_b
    , A2
    , A2_b
    , B1
    , B1_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A1;
    input  A1_b;
    input  A2;
    input  A2_b;
    input  B1;
    input  B1_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = (A1 & A2) | B1
    localparam N = 3;
    wire [N-1:0] t = {A1, A2, B1};   // true rails
    wire [N-1:0] c = {A1_b, A2_b, B1_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A1 & A2) | B1);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.330, 0.338);
        (CLK => Q_b) = (0.320, 0.338);
        (A1 => Q) = (0.270, 0.338);
        (A1 => Q_b) = (0.260, 0.338);
        (A1_b => Q) = (0.270, 0.338);
        (A1_b => Q_b) = (0.260, 0.338);
        (A2 => Q) = (0.270, 0.338);
        (A2 => Q_b) = (0.260, 0.338);
        (A2_b => Q) = (0.270, 0.338);
        (A2_b => Q_b) = (0.260, 0.338);
        (B1 => Q) = (0.270, 0.338);
        (B1 => Q_b) = (0.260, 0.338);
        (B1_b => Q) = (0.270, 0.338);
        (B1_b => Q_b) = (0.260, 0.338);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__oa21_1 (
      A1
    , A1_b
    , A2
    , A2_b
    , B1
    , B1_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A1;
    input  A1_b;
    input  A2;
    input  A2_b;
    input  B1;
    input  B1_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = (A1 | A2) & B1
    localparam N = 3;
    wire [N-1:0] t = {A1, A2, B1};   // true rails
    wire [N-1:0] c = {A1_b, A2_b, B1_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A1 | A2) & B1);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.288, 0.267);
        (CLK => Q_b) = (0.280, 0.269);
        (A1 => Q) = (0.228, 0.267);
        (A1 => Q_b) = (0.220, 0.269);
        (A1_b => Q) = (0.228, 0.267);
        (A1_b => Q_b) = (0.220, 0.269);
        (A2 => Q) = (0.228, 0.267);
        (A2 => Q_b) = (0.220, 0.269);
        (A2_b => Q) = (0.228, 0.267);
        (A2_b => Q_b) = (0.220, 0.269);
        (B1 => Q) = (0.228, 0.267);
        (B1 => Q_b) = (0.220, 0.269);
        (B1_b => Q) = (0.228, 0.267);
        (B1_b => Q_b) = (0.220, 0.269);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__oa21_2 (
      A1
    , A1_b
    , A2
    , A2_b
    , B1
    , B1_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A1;
    input  A1_b;
    input  A2;
    input  A2_b;
    input  B1;
    input  B1_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = (A1 | A2) & B1
    localparam N = 3;
    wire [N-1:0] t = {A1, A2, B1};   // true rails
    wire [N-1:0] c = {A1_b, A2_b, B1_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A1 | A2) & B1);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.291, 0.169);
        (CLK => Q_b) = (0.324, 0.175);
        (A1 => Q) = (0.231, 0.169);
        (A1 => Q_b) = (0.264, 0.175);
        (A1_b => Q) = (0.231, 0.169);
        (A1_b => Q_b) = (0.264, 0.175);
        (A2 => Q) = (0.231, 0.169);
        (A2 => Q_b) = (0.264, 0.175);
        (A2_b => Q) = (0.231, 0.169);
        (A2_b => Q_b) = (0.264, 0.175);
        (B1 => Q) = (0.231, 0.169);
        (B1 => Q_b) = (0.264, 0.175);
        (B1_b => Q) = (0.231, 0.169);
        (B1_b => Q_b) = (0.264, 0.175);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__oa21_4 (
      A1
    , A1_b
    , A2
    , A2_b
    , B1
    , B1_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A1;
    input  A1_b;
    input  A2;
    input  A2_b;
    input  B1;
    input  B1_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = (A1 | A2) & B1
    localparam N = 3;
    wire [N-1:0] t = {A1, A2, B1};   // true rails
    wire [N-1:0] c = {A1_b, A2_b, B1_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = ((A1 | A2) & B1);
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.327, 0.334);
        (CLK => Q_b) = (0.322, 0.338);
        (A1 => Q) = (0.267, 0.334);
        (A1 => Q_b) = (0.262, 0.338);
        (A1_b => Q) = (0.267, 0.334);
        (A1_b => Q_b) = (0.262, 0.338);
        (A2 => Q) = (0.267, 0.334);
        (A2 => Q_b) = (0.262, 0.338);
        (A2_b => Q) = (0.267, 0.334);
        (A2_b => Q_b) = (0.262, 0.338);
        (B1 => Q) = (0.267, 0.334);
        (B1 => Q_b) = (0.262, 0.338);
        (B1_b => Q) = (0.267, 0.334);
        (B1_b => Q_b) = (0.262, 0.338);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__maj3_1 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = (A & B) | (A & C) | (B & C)
    localparam N = 3;
    wire [N-1:0] t = {A, B, C};   // true rails
    wire [N-1:0] c = {A_b, B_b, C_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (((A & B) | (A & C)) | (B & C));
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.306, 0.294);
        (CLK => Q_b) = (0.289, 0.292);
        (A => Q) = (0.246, 0.294);
        (A => Q_b) = (0.229, 0.292);
        (A_b => Q) = (0.246, 0.294);
        (A_b => Q_b) = (0.229, 0.292);
        (B => Q) = (0.246, 0.294);
        (B => Q_b) = (0.229, 0.292);
        (B_b => Q) = (0.246, 0.294);
        (B_b => Q_b) = (0.229, 0.292);
        (C => Q) = (0.246, 0.294);
        (C => Q_b) = (0.229, 0.292);
        (C_b => Q) = (0.246, 0.294);
        (C_b => Q_b) = (0.229, 0.292);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__maj3_2 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = (A & B) | (A & C) | (B & C)
    localparam N = 3;
    wire [N-1:0] t = {A, B, C};   // true rails
    wire [N-1:0] c = {A_b, B_b, C_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (((A & B) | (A & C)) | (B & C));
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.310, 0.321);
        (CLK => Q_b) = (0.287, 0.313);
        (A => Q) = (0.250, 0.321);
        (A => Q_b) = (0.227, 0.313);
        (A_b => Q) = (0.250, 0.321);
        (A_b => Q_b) = (0.227, 0.313);
        (B => Q) = (0.250, 0.321);
        (B => Q_b) = (0.227, 0.313);
        (B_b => Q) = (0.250, 0.321);
        (B_b => Q_b) = (0.227, 0.313);
        (C => Q) = (0.250, 0.321);
        (C => Q_b) = (0.227, 0.313);
        (C_b => Q) = (0.250, 0.321);
        (C_b => Q_b) = (0.227, 0.313);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__maj3_4 (
      A
    , A_b
    , B
    , B_b
    , C
    , C_b
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  A;
    input  A_b;
    input  B;
    input  B_b;
    input  C;
    input  C_b;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = (A & B) | (A & C) | (B & C)
    localparam N = 3;
    wire [N-1:0] t = {A, B, C};   // true rails
    wire [N-1:0] c = {A_b, B_b, C_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = (((A & B) | (A & C)) | (B & C));
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.322, 0.247);
        (CLK => Q_b) = (0.340, 0.265);
        (A => Q) = (0.262, 0.247);
        (A => Q_b) = (0.280, 0.265);
        (A_b => Q) = (0.262, 0.247);
        (A_b => Q_b) = (0.280, 0.265);
        (B => Q) = (0.262, 0.247);
        (B => Q_b) = (0.280, 0.265);
        (B_b => Q) = (0.262, 0.247);
        (B_b => Q_b) = (0.280, 0.265);
        (C => Q) = (0.262, 0.247);
        (C => Q_b) = (0.280, 0.265);
        (C_b => Q) = (0.262, 0.247);
        (C_b => Q_b) = (0.280, 0.265);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__entry_1 (
      D
    , CLK
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
    , Q_b
);
    input  CLK;
    input  D;
    output Q;
    output Q_b;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = D
    localparam N = 1;
    wire [N-1:0] t = {D};   // true rails
    wire [N-1:0] c = ~{D};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg [N-1:0] t_seen, c_seen;   // rails that have risen in this evaluation
    reg fault;                    // latched until the next precharge
    reg q_r, qb_r;
    reg waiting;
    integer i;
    assign Q = q_r;
    assign Q_b = qb_r;

    always @(CLK or t or c or powered) begin
        if (!powered || (CLK !== 1'b0 && CLK !== 1'b1)) begin
            // no supply or no known clock: the dynamic nodes cannot be trusted this cycle
            fault = 1'b1;
            {q_r, qb_r} = 2'bxx;
        end else if (CLK == 1'b0) begin
            // precharge: both outputs low, whatever the inputs
            fault = 1'b0;
            t_seen = {N{1'b0}};
            c_seen = {N{1'b0}};
            {q_r, qb_r} = 2'b00;
        end else begin
            waiting = 1'b0;
            for (i = 0; i < N; i = i + 1) begin
                // a risen rail must stay high; both rails high discharges both sides
                if ((t_seen[i] && t[i] !== 1'b1) || (c_seen[i] && c[i] !== 1'b1)) fault = 1'b1;
                if (t[i] === 1'b1 && c[i] === 1'b1) fault = 1'b1;
                if (t[i] === 1'b1) t_seen[i] = 1'b1;
                if (c[i] === 1'b1) c_seen[i] = 1'b1;
                if (t[i] === 1'b0 && c[i] === 1'b0) waiting = 1'b1;
                // an unknown rail may be rising: the cell may have evaluated either way
                if ((t[i] !== 1'b0 && t[i] !== 1'b1) || (c[i] !== 1'b0 && c[i] !== 1'b1)) fault = 1'b1;
            end
            if (fault !== 1'b0) begin
                {q_r, qb_r} = 2'bxx;
            end else if (!waiting) begin
                // every input resolved; any later rail change is a fault, so the outputs
                // hold until CLK falls (domino) without a separate flag
                q_r = D;
                qb_r = ~q_r;
            end
        end
    end

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK => Q) = (0.155, 0.281);
        (CLK => Q_b) = (0.160, 0.278);
        (D => Q) = (0.155, 0.281);
        (D => Q_b) = (0.160, 0.278);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__exit_1 (
      A
    , A_b
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Q
);
    input  A;
    input  A_b;
    output Q;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // Q = A, held while the rails are low
    localparam N = 1;
    wire [N-1:0] t = {A};   // true rails
    wire [N-1:0] c = {A_b};   // complement rails
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    reg q_r;
    assign Q = q_r;

    // Q holds while the rails are low: a latch by design
    /* verilator lint_off LATCH */
    always @(t or c or powered) begin
        if (!powered || ^{t, c} === 1'bx || (t & c) != {N{1'b0}}) begin
            // no supply, a rail unknown or both rails of an input high: the latch state is lost
            // until a legal value sets it again
            q_r = 1'bx;
        end else if ((t | c) == {N{1'b1}}) begin
            // every input has one rail high: set or reset
            q_r = A;
        end
        // otherwise (precharge: the rails are low) Q holds
    end
    /* verilator lint_on LATCH */

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => Q) = (0.105, 0.231);
        (A_b => Q) = (0.105, 0.231);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__clkbuf_4 (
      A
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , X
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // X = A, two inverters
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    assign X = (powered && (A === 1'b0 || A === 1'b1)) ? A : 1'bx;

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => X) = (0.185, 0.181);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

module entwine_sabl__clkbuf_8 (
      A
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , X
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // X = A, two inverters
    wire powered = (VPWR === 1'b1) && (VGND === 1'b0) && (VPB === 1'b1) && (VNB === 1'b0);
    assign X = (powered && (A === 1'b0 || A === 1'b1)) ? A : 1'bx;

    // path delays are for event-driven simulators; a cycle-based linter ignores them
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => X) = (0.183, 0.177);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule

`default_nettype wire
