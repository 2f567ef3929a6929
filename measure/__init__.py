"""Measurements that turn bench output into the figures signoff judges."""
