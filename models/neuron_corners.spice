* neuron_corners.spice -- written by make models; do not edit
.lib tt
.model neuron_card neuron c_int=6.099e-13 v_trip=0.754 t_reset=7.609e-08
.endl
.lib ss_cold
.model neuron_card neuron c_int=6.784e-13 v_trip=0.7303 t_reset=8.148e-08
.endl
.lib ff_hot
.model neuron_card neuron c_int=5.463e-13 v_trip=0.7814 t_reset=6.833e-08
.endl
