def operating_point_failed(log_text):
    """A failed operating point falls back to a transient one from zero: no settled start.

    Gmin stepping may fail before source stepping finds the point, which is then a good start.
    """
    text = log_text.lower()
    return "transient op" in text or "source stepping failed" in text
