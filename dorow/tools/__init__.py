"""Sign-off tools: one module per tool and task (setup writes the script, parse reads the result)."""

import subprocess as _subprocess
from pathlib import Path as _Path

TOOL_TIMEOUT_S = 900   # a hung tool is an error, not a wait


def run_tool(cmd, run_dir, log_name, env=None):
    """Run one tool command in `run_dir` with stdin closed; its output goes to `log_name`."""
    from ..errors import NoKitError
    try:
        proc = _subprocess.run(cmd, cwd=run_dir, env=env, stdin=_subprocess.DEVNULL, capture_output=True,
                               text=True, timeout=TOOL_TIMEOUT_S)
    except FileNotFoundError as e:
        raise NoKitError(f"nokit: {_Path(cmd[0]).name} cannot start: {e}") from None
    (_Path(run_dir) / log_name).write_text(proc.stdout + proc.stderr)
    return proc
