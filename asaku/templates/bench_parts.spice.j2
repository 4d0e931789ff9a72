{#- Pieces shared by the bench decks. Every finger is its own instance. -#}

{% macro fingers(device, drain, gate, source, bulk, name=none) -%}
{%- for i in range(device.fingers) %}
X{{ name or device.name }}_{{ i + 1 }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ device.model }} W={{ device.w }} L={{ device.l }} {{ junction(device) }}
{%- endfor %}
{%- endmacro %}

{#- Sum of one operating-point value over the fingers of a device, scaled. -#}
{% macro total(vector, device, value, scale, name=none) -%}
let {{ vector }} = 0
{%- for i in range(device.fingers) %}
let {{ vector }} = {{ vector }} + {{ scale }} * @m.x{{ (name or device.name) | lower }}_{{ i + 1 }}.m{{ device.model }}[{{ value }}]
{%- endfor %}
{%- endmacro %}

{% macro pair(devices, gate1, gate2) -%}
* input pair, sources on vsp
{{- fingers(devices.M1, "outn", gate1, "vsp", "0") }}
{{- fingers(devices.M2, "outp", gate2, "vsp", "0") }}
Vsp vsp 0 0
{%- endmacro %}

{#- The 0 V sources beside RCM1 and RCM2 read the resistor current in AC. -#}
{% macro loads(devices, cload) -%}
* loads: current-source part on the sense midpoint, diode part beside it
{{- fingers(devices.M3, "outn", "cm", "vdd", "vdd") }}
{{- fingers(devices.M3d, "outn", "outn", "vdd", "vdd") }}
{{- fingers(devices.M4, "outp", "cm", "vdd", "vdd") }}
{{- fingers(devices.M4d, "outp", "outp", "vdd", "vdd") }}

* output common-mode sense
XRCM1 outn rcm1 0 {{ devices.RCM1.model }} l={{ devices.RCM1.l }}
Vrcm1 rcm1 cm 0
XRCM2 outp rcm2 0 {{ devices.RCM2.model }} l={{ devices.RCM2.l }}
Vrcm2 rcm2 cm 0

Cloadn outn 0 {{ cload }}
Cloadp outp 0 {{ cload }}
{%- endmacro %}

{#- Block I: the pair, the split loads and the common-mode sense. -#}
{% macro block1(devices, gate1, gate2, cload) -%}
{{ pair(devices, gate1, gate2) }}

{{ loads(devices, cload) }}
{%- endmacro %}

{#- VREF: a diode-connected pfet of the M3d size at the load current density. -#}
{% macro vref(device, current) -%}
{{- fingers(device, "vref", "vref", "vdd", "vdd", "Mref") }}
Iref vref 0 {{ current }}
{%- endmacro %}
