| G1 | G0 | Gain | Tap of the feedback string | Linear input range at tt | Narrowest over the corners |
|---|---|---|---|---|---|
{% for mode in modes %}
| {{ mode.g1 }} | {{ mode.g0 }} | {{ mode.gain }} | {{ mode.tap }} | {{ mode.typical }} | {{ mode.narrowest }} |
{% endfor %}

An edge at {{ linear.sweep_low }} or {{ linear.sweep_high }} V is the end of the dc bench's sweep, so the gain holds at least that far.
