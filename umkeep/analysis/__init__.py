"""Figures that the benches print, from critical cycles of simulated pipelines, ring tokens and keeper fights to critical charges."""

from umkeep.analysis.cycle import Cycle, Event, Log, LogError, TraceError, cause, read_log, trace, write_log
