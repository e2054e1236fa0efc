{#- ======================================================================
    fet.spice.j2   one kit transistor instance
    ====================================================================== -#}
{%- macro fet(name, drain, gate, source, bulk) -%}
{%- set size = fets[name] -%}
X{{ name.ljust(5) }} {{ drain.ljust(4) }} {{ gate.ljust(4) }} {{ source.ljust(4) }} {{ bulk.ljust(4) }} {{ ("sky130_fd_pr__" ~ size.model).ljust(model_width) }} w={{ size.w.ljust(w_width) }} l={{ size.l }}
{%- endmacro -%}
