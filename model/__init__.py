"""Behavioural model and measurements of the dogwood converter."""
