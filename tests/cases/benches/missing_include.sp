* missing include: names a file that does not exist
.include tests/cases/benches/no_such_file.inc
Vone one 0 1.5
Rone one 0 1k
.end
