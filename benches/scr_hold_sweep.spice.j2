* nazap bench scr_hold_sweep -- behavioural SCR stack of {{ n_stack }}, {{ temp_C }} C
* A current forced into the anode, swept down from {{ i_max_A }} A: on the latched branch the voltage
* falls to the holding voltage, then rises as the SCR turns off (V(I) is single-valued in current).
.include {{ scr_cell }}
.temp {{ temp_C }}
Iin 0 n0 {{ i_max_A }}
{% for k in range(n_stack) %}X{{ k }} n{{ k }} {{ ("n" ~ (k + 1)) if k + 1 < n_stack else "0" }} g{{ k }} nazap_scr {{ params }}
{% endfor %}
.control
dc iin {{ i_max_A }} {{ i_min_A }} {{ -i_step_A }}
* holding voltage and current are read from the raw file (nazap.scr): the lowest V on the branch
write {{ raw }} v(n0){% if n_stack == 1 %} v(g0) v(x0.ke){% endif %}
.endc
.end
