* {{ cell.name }}
.subckt {{ cell.name }} {{ cell.ports | join(' ') }}
{% for device in cell.devices %}
X{{ device.name }} {{ device.d }} {{ device.g }} {{ device.s }} {{ device.b }} sky130_fd_pr__{{ device.model }} L={{ device.l | um }} W={{ device.w | um }} nf=1
{% endfor %}
.ends {{ cell.name }}
