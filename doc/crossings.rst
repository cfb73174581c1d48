Crossings
=========

Each section of this file is written by the script that it names, from runs outside CI. A script rewrites its own section and leaves the others as they are.
