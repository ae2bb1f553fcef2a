def operating_point_failed(log_text):
    """A failed operating point falls back to a transient one from zero: no settled start.

    Gmin stepping may fail before source stepping finds the point, which is then a good start.
    """
    text = log_text.lower()
    return "transient op" in text or "source stepping failed" in text


def test_pins(force, level):
    """tm_force, tm_level and ring_en (released) through kit buffers on vddd, as the logic drives them."""
    return f"""* test-mode pins through kit buffers, as the logic drives them
Vcontrol_supply control_supply 0 {{vddd}}
Vforce force_source 0 {'{vddd}' if force else 0}
Rforce force_source force_in 200
xforce tm_force force_in control_supply 0 sg13g2_buf_1
Vlevel level_source 0 {'{vddd}' if level else 0}
Rlevel level_source level_in 200
xlevel tm_level level_in control_supply 0 sg13g2_buf_1
Venable enable_source 0 {{vddd}}
Renable enable_source enable_in 200
xenable ring_en enable_in control_supply 0 sg13g2_buf_1
"""
