{#- cmloop bench on the behavioural ota of ota_cm_model.spice, which has no inner node to start from #}
{% extends "cmloop.sp.j2" %}
{% block startup %}{% endblock %}
