* deck that includes a project file
.include $ROOT/tests/cases/model_include_inner.inc
v1 a 0 1
