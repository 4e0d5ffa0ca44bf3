{#- cmfb bench on the behavioural ota of ota_cm_square.spice, which has no inner node to start from #}
{% extends "cmfb.sp.j2" %}
{% block startup %}{% endblock %}
