"""Event logs of simulated pipelines and the critical cycles traced through them."""

from umkeep.analysis.cycle import Cycle, Event, Log, LogError, TraceError, cause, read_log, trace, write_log
