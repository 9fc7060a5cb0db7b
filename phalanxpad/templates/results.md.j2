{{ run_sentence }}

| Row of the specification | Limit | Worst | Where | Status |
|---|---|---|---|---|
{% for row in results %}
| {{ row.about }} | {{ row.limit }} | {{ row.worst }} {{ row.unit }} | {{ row.where }} | {{ row.status }} |
{% endfor %}

{{ count_sentence }}
