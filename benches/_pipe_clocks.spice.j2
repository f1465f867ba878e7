{#- The clock phases of pipeline_adc (measurement: ideal sources). Period T = 1/fs_Hz; P1 high over
    [g/2, T/2 - g/2], P2 over [T/2 + g/2, T - g/2] (g = t_gap_s, edges t_edge_s); P1E/P2E fall t_early_s
    before P1/P2; *B the complements. nazap.pipeline.clock_times reads the same
    parameters. -#}
{% set T = 1.0 / fs_Hz %}{% set w = 0.5 * T - t_gap_s %}
{% for name, delay, width in [("p1", 0.5 * t_gap_s, w), ("p1e", 0.5 * t_gap_s, w - t_early_s), ("p2", 0.5 * T + 0.5 * t_gap_s, w), ("p2e", 0.5 * T + 0.5 * t_gap_s, w - t_early_s)] %}
V{{ name }} {{ name }} 0 pulse(0 {{ vdd_V }} {{ delay }} {{ t_edge_s }} {{ t_edge_s }} {{ width - t_edge_s }} {{ T }})
V{{ name }}b {{ name }}b 0 pulse({{ vdd_V }} 0 {{ delay }} {{ t_edge_s }} {{ t_edge_s }} {{ width - t_edge_s }} {{ T }})
{% endfor %}
