# Global routing layers and their capacity
# Cell pins sit on li1 and reach met1 through their access vias, next to the met1 rails, so global
# routing gets only a fifth of met1 and sends the horizontal runs to met3 instead.
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2 0.5
set_global_routing_layer_adjustment met3-met5 0.2

set_routing_layers -clock met3-met5
set_routing_layers -signal met1-met5
