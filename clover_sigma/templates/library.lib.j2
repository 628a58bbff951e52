{{ first_line }}
library ({{ name }}) {
{% for line in header.attributes %}
    {{ line }}
{% endfor %}

    /* UNITS */
{% for line in header.units %}
    {{ line }}
{% endfor %}
    {{ header.capacitive_load_unit }}

    /* THRESHOLDS */
{% for line in header.thresholds %}
    {{ line }}
{% endfor %}

    /* CONDITIONS */
{% for line in header.nominal %}
    {{ line }}
{% endfor %}
{% for conditions in header.operating_conditions %}
    operating_conditions ({{ conditions.name }}) {
{% for line in conditions.attributes %}
        {{ line }}
{% endfor %}
    }
{% endfor %}
{% if header.default_operating_conditions %}
    {{ header.default_operating_conditions }}
{% endif %}
{% for line in header.voltage_map %}
    {{ line }}
{% endfor %}

    /* TEMPLATES */
{% for template in templates %}
    {{ template.kind }} ("{{ template.name }}") {
{% for variable in template.variables %}
        variable_{{ loop.index }} : "{{ variable }}";
{% endfor %}
{% for index in template.indices %}
        index_{{ loop.index }}("{{ index }}");
{% endfor %}
    }
{% endfor %}
{% for waveform in header.waveforms %}
{% for line in waveform %}
    {{ line }}
{% endfor %}
{% endfor %}
{% for cell in cells %}

    cell ({{ cell.name }}) {
        area : {{ cell.area }};
{% if cell.footprint %}
        cell_footprint : {{ cell.footprint }};
{% endif %}
{% if cell.ramp %}
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
{% endif %}
{% for pg in cell.pg_pins %}
        pg_pin ({{ pg.name }}) {
            pg_type : {{ pg.pg_type }};
            voltage_name : {{ pg.voltage_name }};
{% if pg.related_bias_pin %}
            related_bias_pin : {{ pg.related_bias_pin }};
{% endif %}
{% if pg.physical_connection %}
            physical_connection : {{ pg.physical_connection }};
{% endif %}
        }
{% endfor %}
{% if cell.state %}
        {{ cell.state.kind }} ({{ cell.state.names }}) {
{% for key, value in cell.state.attributes %}
            {{ key }} : {{ value }};
{% endfor %}
        }
{% endif %}
{% for pin in cell.pins %}
        pin ({{ pin.name }}) {
            direction : {{ pin.direction }};
{% if pin.clock %}
            clock : "true";
{% endif %}
{% if pin.function %}
            function : {{ pin.function }};
{% endif %}
{% if pin.related_power_pin %}
            related_power_pin : {{ pin.related_power_pin }};
{% endif %}
{% if pin.related_ground_pin %}
            related_ground_pin : {{ pin.related_ground_pin }};
{% endif %}
{% if pin.capacitance %}
            capacitance : {{ pin.capacitance.capacitance }};
            rise_capacitance : {{ pin.capacitance.rise }};
            fall_capacitance : {{ pin.capacitance.fall }};
{% endif %}
{% if pin.max_transition is not none %}
            max_transition : {{ pin.max_transition }};
{% endif %}
{% if pin.max_capacitance is not none %}
            max_capacitance : {{ pin.max_capacitance }};
{% endif %}
{% for timing in pin.timing %}
            timing () {
                related_pin : {{ timing.related_pin }};
{% if timing.timing_sense %}
                timing_sense : {{ timing.timing_sense }};
{% endif %}
{% if timing.timing_type %}
                timing_type : {{ timing.timing_type }};
{% endif %}
{% if timing.when %}
                when : {{ timing.when }};
{% endif %}
{% for table in timing.tables %}
                {{ table.name }} ("{{ table.template }}") {
{% if table.sigma %}
                    sigma_type : "early_and_late";
{% endif %}
                    index_1("{{ table.index_1 }}");
{% if table.index_2 is not none %}
                    index_2("{{ table.index_2 }}");
{% endif %}
                    values({% for row in table.rows %}{% if not loop.first %}, \
                        {%+ endif %}"{{ row }}"{% endfor %});
                }
{% endfor %}
            }
{% endfor %}
        }
{% endfor %}
    }
{% endfor %}
}
