"""Sign-off tools: one module per tool and task (setup writes the script, parse reads the result)."""
