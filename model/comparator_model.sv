// Strong-arm comparator with its trim arrays and SR latch, real-number model
`timescale 1ps / 1ps

module comparator_model #(
    parameter int DELAY_PS = 1000,
    parameter int MAX_POINTS = 64
) (
    input  logic       clk,
    input  logic       comp_en,
    input  real        top_p,
    input  real        top_n,
    input  logic [6:0] trimp,
    input  logic [6:0] trimn,
    output logic       decision
);

    localparam int CODES = 255;

    // offset against the 8-bit trim code
    int  points = 0;
    int  point_code[MAX_POINTS];
    real point_offset[MAX_POINTS];
    real offset[CODES];

    real noise_rms = 0.0;
    int  seed = 1;
    int  fired = 0;

    initial decision = 1'b0;

    // The table is interpolated for every code as it grows, so a decision costs a look-up.
    // Codes beyond the end points take the end values.
    task automatic add_offset(int code, real offset_mv);
        int i = 0;
        if (points == MAX_POINTS)
            $fatal(1, "comparator_model: more than %0d offset points", MAX_POINTS);
        if (points > 0 && code <= point_code[points - 1])
            $fatal(1, "comparator_model: offset codes must rise");
        point_code[points] = code;
        point_offset[points] = offset_mv * 1e-3;
        points++;

        for (int at = 0; at < CODES; at++) begin
            while (i < points - 1 && at >= point_code[i + 1])
                i++;
            if (at <= point_code[0])
                offset[at] = point_offset[0];
            else if (i == points - 1)
                offset[at] = point_offset[i];
            else
                offset[at] = point_offset[i] + (point_offset[i + 1] - point_offset[i])
                             * real'(at - point_code[i]) / real'(point_code[i + 1] - point_code[i]);
        end
    endtask

    task automatic clear_offsets();
        points = 0;
    endtask

    task automatic set_noise(real rms_mv, int noise_seed);
        if (rms_mv < 0.0)
            $fatal(1, "comparator_model: negative noise");
        noise_rms = rms_mv * 1e-3;
        seed = noise_seed;
    endtask

    // $dist_normal returns an integer, so we draw in millionths of the rms.
    real threshold;
    always @(posedge clk)
        if (comp_en === 1'b1) begin
            if (points == 0)
                $fatal(1, "comparator_model: no offset table");
            threshold = offset[trimp + 8'd127 - trimn];
            if (noise_rms != 0.0)
                threshold += noise_rms * 1e-6 * $dist_normal(seed, 0, 1000000);
            decision <= #(DELAY_PS) top_p - top_n > threshold;
            fired++;
        end

endmodule
