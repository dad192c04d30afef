odd include case
.include /elsewhere/models.lib
.end
